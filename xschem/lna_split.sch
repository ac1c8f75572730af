v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* lna_split.sch  common-base band-split pair
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {lna_split} 0 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=split}
C {devices/iopin.sym} 0 -260 0 0 {name=p2 lab=out_lb}
C {devices/iopin.sym} 0 -220 0 0 {name=p3 lab=out_hb}
C {devices/iopin.sym} 0 -180 0 0 {name=p4 lab=en_lb}
C {devices/iopin.sym} 0 -140 0 0 {name=p5 lab=en_hb}
C {devices/iopin.sym} 0 -100 0 0 {name=p6 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 -220 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=6}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l1 sig_type=std_logic lab=out_lb}
C {devices/lab_pin.sym} 380 -220 0 0 {name=l2 sig_type=std_logic lab=b_lb}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l3 sig_type=std_logic lab=split}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {Nx=6: 5 mA alone, 2.5 mA with both\npaths on, small emitter area at split} 340 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 660 -220 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=6}
C {devices/lab_pin.sym} 680 -250 0 1 {name=l5 sig_type=std_logic lab=out_hb}
C {devices/lab_pin.sym} 640 -220 0 0 {name=l6 sig_type=std_logic lab=b_hb}
C {devices/lab_pin.sym} 680 -190 0 1 {name=l7 sig_type=std_logic lab=split}
C {devices/lab_pin.sym} 680 -220 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {Nx=6: mirror of Q2\nfor the high band} 600 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 -220 0 0 {name=Rlb
w=1e-6
l=0.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 920 -250 0 0 {name=l9 sig_type=std_logic lab=en_lb}
C {devices/lab_pin.sym} 920 -190 0 0 {name=l10 sig_type=std_logic lab=b_lb}
T {200 ohm: base stopper,\nabout 1.5 mV drop at 7 uA} 860 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1180 -220 0 0 {name=Rhb
w=1e-6
l=0.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l11 sig_type=std_logic lab=en_hb}
C {devices/lab_pin.sym} 1180 -190 0 0 {name=l12 sig_type=std_logic lab=b_hb}
T {200 ohm: base stopper,\nlow enough to hold an off base} 1120 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=Clb
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 400 70 0 0 {name=l13 sig_type=std_logic lab=b_lb}
C {devices/lab_pin.sym} 400 130 0 0 {name=l14 sig_type=std_logic lab=gnd}
T {2 pF: common-base RF ground} 340 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 660 100 0 0 {name=Chb
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 660 70 0 0 {name=l15 sig_type=std_logic lab=b_hb}
C {devices/lab_pin.sym} 660 130 0 0 {name=l16 sig_type=std_logic lab=gnd}
T {2 pF: common-base RF ground} 600 160 0 0 0.2 0.2 {}
C {devices/capa.sym} 920 100 0 0 {name=Cw2
m=1
value=10f}
C {devices/lab_pin.sym} 920 70 0 0 {name=l17 sig_type=std_logic lab=split}
C {devices/lab_pin.sym} 920 130 0 0 {name=l18 sig_type=std_logic lab=gnd}
T {Cw2: wire load estimate\n(split route to both paths)} 860 160 0 0 0.2 0.2 {}
