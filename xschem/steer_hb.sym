v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 360 100 360 {}
L 4 -100 -20 -100 360 {}
L 4 100 -20 100 360 {}
T {@symname} -60 370 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=emit dir=inout}
L 7 100 0 120 0 {}
T {emit} 95 -5 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=out dir=inout}
L 7 100 20 120 20 {}
T {out} 95 15 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=dump dir=inout}
L 7 100 40 120 40 {}
T {dump} 95 35 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=on dir=inout}
L 7 100 60 120 60 {}
T {on} 95 55 0 1 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=off dir=inout}
L 7 100 80 120 80 {}
T {off} 95 75 0 1 0.15 0.15 {}
B 5 117.5 97.5 122.5 102.5 {name=vss_band dir=inout}
L 7 100 100 120 100 {}
T {vss_band} 95 95 0 1 0.15 0.15 {}
B 5 117.5 117.5 122.5 122.5 {name=substrate dir=inout}
L 7 100 120 120 120 {}
T {substrate} 95 115 0 1 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=steer0 dir=in}
L 4 -120 0 -100 0 {}
T {steer0} -95 -5 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=steer1 dir=in}
L 4 -120 20 -100 20 {}
T {steer1} -95 15 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=steer2 dir=in}
L 4 -120 40 -100 40 {}
T {steer2} -95 35 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=steer3 dir=in}
L 4 -120 60 -100 60 {}
T {steer3} -95 55 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=steer4 dir=in}
L 4 -120 80 -100 80 {}
T {steer4} -95 75 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=steer5 dir=in}
L 4 -120 100 -100 100 {}
T {steer5} -95 95 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=steer6 dir=in}
L 4 -120 120 -100 120 {}
T {steer6} -95 115 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=steer7 dir=in}
L 4 -120 140 -100 140 {}
T {steer7} -95 135 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=steer_n0 dir=in}
L 4 -120 160 -100 160 {}
T {steer_n0} -95 155 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=steer_n1 dir=in}
L 4 -120 180 -100 180 {}
T {steer_n1} -95 175 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=steer_n2 dir=in}
L 4 -120 200 -100 200 {}
T {steer_n2} -95 195 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=steer_n3 dir=in}
L 4 -120 220 -100 220 {}
T {steer_n3} -95 215 0 0 0.15 0.15 {}
B 5 -122.5 237.5 -117.5 242.5 {name=steer_n4 dir=in}
L 4 -120 240 -100 240 {}
T {steer_n4} -95 235 0 0 0.15 0.15 {}
B 5 -122.5 257.5 -117.5 262.5 {name=steer_n5 dir=in}
L 4 -120 260 -100 260 {}
T {steer_n5} -95 255 0 0 0.15 0.15 {}
B 5 -122.5 277.5 -117.5 282.5 {name=steer_n6 dir=in}
L 4 -120 280 -100 280 {}
T {steer_n6} -95 275 0 0 0.15 0.15 {}
B 5 -122.5 297.5 -117.5 302.5 {name=steer_n7 dir=in}
L 4 -120 300 -100 300 {}
T {steer_n7} -95 295 0 0 0.15 0.15 {}
