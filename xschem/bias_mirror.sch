v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bias_mirror.sch  replica bias for Q1 and the Q4 pair
============================================================} 0 -760 0 0 0.35 0.35 {}
T {reference input} 0 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QR
model=npn13G2
spiceprefix=X
Nx=12}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {Nx=12: 8 uA per emitter keeps the pin near 0.82 V at -40 C} 110 -40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 0 250 0 0 {name=QM
model=npn13G2
spiceprefix=X
Nx=10}
C {devices/lab_pin.sym} 20 220 0 1 {name=l5 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} -20 250 0 0 {name=l6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 280 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 250 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {Nx=10: 10/12 of iref, 83 uA into two PMOS fingers} 110 210 0 0 0.2 0.2 {layer=8}
T {pmos mirror} 700 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPD
l=0.5u
w=15.4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l9 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l11 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 sig_type=std_logic lab=vcc}
T {ng=2 W=7.7 per finger: 41.7 uA each, trimmed for base current} 810 -40 0 0 0.2 0.2 {layer=8}
T {output fingers W=8 L=0.5, L long for low CLM} 700 120 0 0 0.2 0.2 {layer=8}
T {vb1 replica} 1400 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP1
l=0.5u
w=120u
ng=15
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l13 sig_type=std_logic lab=drain_q1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l14 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l15 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l16 sig_type=std_logic lab=vcc}
T {ng=15: 0.625 mA, Q1 density on Nx=1} 1510 -40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 160 0 0 {name=MS1
l=0.13u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1420 190 0 1 {name=l17 sig_type=std_logic lab=rep_q1}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l18 sig_type=std_logic lab=dis_q1}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l19 sig_type=std_logic lab=drain_q1}
C {devices/lab_pin.sym} 1420 160 0 1 {name=l20 sig_type=std_logic lab=vcc}
T {W=20: series switch, under 20 mV drop} 1510 120 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 1400 480 0 0 {name=QP1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l21 sig_type=std_logic lab=rep_q1}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l22 sig_type=std_logic lab=base_q1}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l23 sig_type=std_logic lab=emit_q1}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l24 sig_type=std_logic lab=gnd}
T {Nx=1: replica diode} 1510 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1280 400 0 0 {name=RB1
w=0.5u
l=3.227u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1280 370 0 1 {name=l25 sig_type=std_logic lab=rep_q1}
C {devices/lab_pin.sym} 1280 430 0 1 {name=l26 sig_type=std_logic lab=base_q1}
T {8 x (R_feed + Lsh 20.7 ohm), tracks Q1 base drop} 1390 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1420 640 0 0 {name=RE1
w=40u
l=0.555u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1420 610 0 1 {name=l27 sig_type=std_logic lab=emit_q1}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l28 sig_type=std_logic lab=gnd}
T {8 x Le1 0.66 ohm} 1530 600 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1650 320 0 0 {name=RF1
w=2u
l=1.29u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1650 290 0 1 {name=l29 sig_type=std_logic lab=rep_q1}
C {devices/lab_pin.sym} 1650 350 0 1 {name=l30 sig_type=std_logic lab=vb1}
T {R_feed 200 ohm: 0.4 ns with the 2 pF pin bypass} 1760 280 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1630 800 0 0 {name=MN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1650 770 0 1 {name=l31 sig_type=std_logic lab=rep_q1}
C {devices/lab_pin.sym} 1610 800 0 0 {name=l32 sig_type=std_logic lab=dis_q1}
C {devices/lab_pin.sym} 1650 830 0 1 {name=l33 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1650 800 0 1 {name=l34 sig_type=std_logic lab=gnd}
T {W=1: pulls the replica node low when off} 1740 760 0 0 0.2 0.2 {layer=8}
T {vb4_lb replica} 2100 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP4L
l=0.5u
w=128u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l35 sig_type=std_logic lab=drain_lb}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l36 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l37 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l38 sig_type=std_logic lab=vcc}
T {ng=16: 0.667 mA, Q4 density on Nx=1} 2210 -40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 160 0 0 {name=MS4L
l=0.13u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2120 190 0 1 {name=l39 sig_type=std_logic lab=rep_lb}
C {devices/lab_pin.sym} 2080 160 0 0 {name=l40 sig_type=std_logic lab=dis_lb}
C {devices/lab_pin.sym} 2120 130 0 1 {name=l41 sig_type=std_logic lab=drain_lb}
C {devices/lab_pin.sym} 2120 160 0 1 {name=l42 sig_type=std_logic lab=vcc}
T {W=20: series switch, under 20 mV drop} 2210 120 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 2100 480 0 0 {name=QP4L
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l43 sig_type=std_logic lab=rep_lb}
C {devices/lab_pin.sym} 2080 480 0 0 {name=l44 sig_type=std_logic lab=base_lb}
C {devices/lab_pin.sym} 2120 510 0 1 {name=l45 sig_type=std_logic lab=emit_lb}
C {devices/lab_pin.sym} 2120 480 0 1 {name=l46 sig_type=std_logic lab=gnd}
T {Nx=1: replica diode} 2210 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1980 400 0 0 {name=RB4L
w=0.5u
l=2.186u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1980 370 0 1 {name=l47 sig_type=std_logic lab=rep_lb}
C {devices/lab_pin.sym} 1980 430 0 1 {name=l48 sig_type=std_logic lab=base_lb}
T {6 x (R_feed + Ls 6.7 ohm), tracks Q4 base drop} 2090 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2120 640 0 0 {name=RE4L
w=40u
l=0.709u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2120 610 0 1 {name=l49 sig_type=std_logic lab=emit_lb}
C {devices/lab_pin.sym} 2120 670 0 1 {name=l50 sig_type=std_logic lab=gnd}
T {6 x Le4 1.06 ohm at 28 GHz Q} 2230 600 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2350 320 0 0 {name=RF4L
w=2u
l=1.29u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2350 290 0 1 {name=l51 sig_type=std_logic lab=rep_lb}
C {devices/lab_pin.sym} 2350 350 0 1 {name=l52 sig_type=std_logic lab=vb4_lb}
T {R_feed 200 ohm: 0.4 ns with the 2 pF pin bypass} 2460 280 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2330 800 0 0 {name=MN4L
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2350 770 0 1 {name=l53 sig_type=std_logic lab=rep_lb}
C {devices/lab_pin.sym} 2310 800 0 0 {name=l54 sig_type=std_logic lab=dis_lb}
C {devices/lab_pin.sym} 2350 830 0 1 {name=l55 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2350 800 0 1 {name=l56 sig_type=std_logic lab=gnd}
T {W=1: pulls the replica node low when off} 2440 760 0 0 0.2 0.2 {layer=8}
T {vb4_hb replica} 2800 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MP4H
l=0.5u
w=128u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l57 sig_type=std_logic lab=drain_hb}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l58 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l59 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l60 sig_type=std_logic lab=vcc}
T {ng=16: 0.667 mA, Q4 density on Nx=1} 2910 -40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 160 0 0 {name=MS4H
l=0.13u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2820 190 0 1 {name=l61 sig_type=std_logic lab=rep_hb}
C {devices/lab_pin.sym} 2780 160 0 0 {name=l62 sig_type=std_logic lab=dis_hb}
C {devices/lab_pin.sym} 2820 130 0 1 {name=l63 sig_type=std_logic lab=drain_hb}
C {devices/lab_pin.sym} 2820 160 0 1 {name=l64 sig_type=std_logic lab=vcc}
T {W=20: series switch, under 20 mV drop} 2910 120 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 2800 480 0 0 {name=QP4H
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 2820 450 0 1 {name=l65 sig_type=std_logic lab=rep_hb}
C {devices/lab_pin.sym} 2780 480 0 0 {name=l66 sig_type=std_logic lab=base_hb}
C {devices/lab_pin.sym} 2820 510 0 1 {name=l67 sig_type=std_logic lab=emit_hb}
C {devices/lab_pin.sym} 2820 480 0 1 {name=l68 sig_type=std_logic lab=gnd}
T {Nx=1: replica diode} 2910 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2680 400 0 0 {name=RB4H
w=0.5u
l=2.202u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2680 370 0 1 {name=l69 sig_type=std_logic lab=rep_hb}
C {devices/lab_pin.sym} 2680 430 0 1 {name=l70 sig_type=std_logic lab=base_hb}
T {6 x (R_feed + Ls 8.1 ohm), tracks Q4 base drop} 2790 360 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2820 640 0 0 {name=RE4H
w=40u
l=1.089u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2820 610 0 1 {name=l71 sig_type=std_logic lab=emit_hb}
C {devices/lab_pin.sym} 2820 670 0 1 {name=l72 sig_type=std_logic lab=gnd}
T {6 x Le4 1.47 ohm at 39 GHz Q} 2930 600 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 3050 320 0 0 {name=RF4H
w=2u
l=1.29u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 3050 290 0 1 {name=l73 sig_type=std_logic lab=rep_hb}
C {devices/lab_pin.sym} 3050 350 0 1 {name=l74 sig_type=std_logic lab=vb4_hb}
T {R_feed 200 ohm: 0.4 ns with the 2 pF pin bypass} 3160 280 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 3030 800 0 0 {name=MN4H
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 3050 770 0 1 {name=l75 sig_type=std_logic lab=rep_hb}
C {devices/lab_pin.sym} 3010 800 0 0 {name=l76 sig_type=std_logic lab=dis_hb}
C {devices/lab_pin.sym} 3050 830 0 1 {name=l77 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 3050 800 0 1 {name=l78 sig_type=std_logic lab=gnd}
T {W=1: pulls the replica node low when off} 3140 760 0 0 0.2 0.2 {layer=8}
C {devices/iopin.sym} -500 0 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -500 40 0 0 {name=p2 lab=vb1}
C {devices/iopin.sym} -500 80 0 0 {name=p3 lab=vb4_lb}
C {devices/iopin.sym} -500 120 0 0 {name=p4 lab=vb4_hb}
C {devices/iopin.sym} -500 160 0 0 {name=p5 lab=dis_q1}
C {devices/iopin.sym} -500 200 0 0 {name=p6 lab=dis_lb}
C {devices/iopin.sym} -500 240 0 0 {name=p7 lab=dis_hb}
C {devices/iopin.sym} -500 280 0 0 {name=p8 lab=vcc}
C {devices/iopin.sym} -500 320 0 0 {name=p9 lab=gnd}
