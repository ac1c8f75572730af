v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
band_switch.sch  band decode for the cascode and bias cells
============================================================} 0 -760 0 0 0.35 0.35 {}
T {lb decode} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPILB
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=dis_lb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=band_lb}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vcc}
T {W=4: drives the en buffer and two gates} 110 -40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNILB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 sig_type=std_logic lab=dis_lb}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=band_lb}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {W=2: pull-down of dis_lb} 110 110 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPELB
l=0.13u
w=32u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l9 sig_type=std_logic lab=en_lb}
C {devices/lab_pin.sym} 680 0 0 0 {name=l10 sig_type=std_logic lab=dis_lb}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l11 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 720 0 0 1 {name=l12 sig_type=std_logic lab=vcc}
T {W=32: under 1 mV drop at 40 uA base current} 810 -40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 150 0 0 {name=MNELB
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 720 120 0 1 {name=l13 sig_type=std_logic lab=en_lb}
C {devices/lab_pin.sym} 680 150 0 0 {name=l14 sig_type=std_logic lab=dis_lb}
C {devices/lab_pin.sym} 720 180 0 1 {name=l15 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 720 150 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {W=4: well under 2 kohm to gnd when off} 810 110 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} 1400 0 0 0 {name=Cw1
m=1
value=40f}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l17 sig_type=std_logic lab=en_lb}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l18 sig_type=std_logic lab=gnd}
T {Cw1 40f: wire load estimate} 1510 -40 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} 1400 150 0 0 {name=Cw2
m=1
value=20f}
C {devices/lab_pin.sym} 1400 120 0 1 {name=l19 sig_type=std_logic lab=dis_lb}
C {devices/lab_pin.sym} 1400 180 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {Cw2 20f: wire load estimate} 1510 110 0 0 0.2 0.2 {layer=8}
T {hb decode} 0 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=MPIHB
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 480 0 1 {name=l21 sig_type=std_logic lab=dis_hb}
C {devices/lab_pin.sym} -20 450 0 0 {name=l22 sig_type=std_logic lab=band_hb}
C {devices/lab_pin.sym} 20 420 0 1 {name=l23 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 20 450 0 1 {name=l24 sig_type=std_logic lab=vcc}
T {W=4: drives the en buffer and two gates} 110 410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNIHB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l25 sig_type=std_logic lab=dis_hb}
C {devices/lab_pin.sym} -20 600 0 0 {name=l26 sig_type=std_logic lab=band_hb}
C {devices/lab_pin.sym} 20 630 0 1 {name=l27 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l28 sig_type=std_logic lab=gnd}
T {W=2: pull-down of dis_hb} 110 560 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 450 0 0 {name=MPEHB
l=0.13u
w=32u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 720 480 0 1 {name=l29 sig_type=std_logic lab=en_hb}
C {devices/lab_pin.sym} 680 450 0 0 {name=l30 sig_type=std_logic lab=dis_hb}
C {devices/lab_pin.sym} 720 420 0 1 {name=l31 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 720 450 0 1 {name=l32 sig_type=std_logic lab=vcc}
T {W=32: under 1 mV drop at 40 uA base current} 810 410 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MNEHB
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l33 sig_type=std_logic lab=en_hb}
C {devices/lab_pin.sym} 680 600 0 0 {name=l34 sig_type=std_logic lab=dis_hb}
C {devices/lab_pin.sym} 720 630 0 1 {name=l35 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 720 600 0 1 {name=l36 sig_type=std_logic lab=gnd}
T {W=4: well under 2 kohm to gnd when off} 810 560 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} 1400 450 0 0 {name=Cw3
m=1
value=40f}
C {devices/lab_pin.sym} 1400 420 0 1 {name=l37 sig_type=std_logic lab=en_hb}
C {devices/lab_pin.sym} 1400 480 0 1 {name=l38 sig_type=std_logic lab=gnd}
T {Cw3 40f: wire load estimate} 1510 410 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} 1400 600 0 0 {name=Cw4
m=1
value=20f}
C {devices/lab_pin.sym} 1400 570 0 1 {name=l39 sig_type=std_logic lab=dis_hb}
C {devices/lab_pin.sym} 1400 630 0 1 {name=l40 sig_type=std_logic lab=gnd}
T {Cw4 20f: wire load estimate} 1510 560 0 0 0.2 0.2 {layer=8}
T {standby decode} 0 750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPN1
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l41 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} -20 900 0 0 {name=l42 sig_type=std_logic lab=band_lb}
C {devices/lab_pin.sym} 20 870 0 1 {name=l43 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 20 900 0 1 {name=l44 sig_type=std_logic lab=vcc}
T {W=6: series pair, sized up for the stack} 110 860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1050 0 0 {name=MPN2
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l45 sig_type=std_logic lab=dis_q1}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l46 sig_type=std_logic lab=band_hb}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l47 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l48 sig_type=std_logic lab=vcc}
T {W=6: series pair, sized up for the stack} 110 1010 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 900 0 0 {name=MNN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 720 870 0 1 {name=l49 sig_type=std_logic lab=dis_q1}
C {devices/lab_pin.sym} 680 900 0 0 {name=l50 sig_type=std_logic lab=band_lb}
C {devices/lab_pin.sym} 720 930 0 1 {name=l51 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 720 900 0 1 {name=l52 sig_type=std_logic lab=gnd}
T {W=1: parallel pull-down} 810 860 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1050 0 0 {name=MNN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 720 1020 0 1 {name=l53 sig_type=std_logic lab=dis_q1}
C {devices/lab_pin.sym} 680 1050 0 0 {name=l54 sig_type=std_logic lab=band_hb}
C {devices/lab_pin.sym} 720 1080 0 1 {name=l55 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 720 1050 0 1 {name=l56 sig_type=std_logic lab=gnd}
T {W=1: parallel pull-down} 810 1010 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} 1400 900 0 0 {name=Cw5
m=1
value=20f}
C {devices/lab_pin.sym} 1400 870 0 1 {name=l57 sig_type=std_logic lab=dis_q1}
C {devices/lab_pin.sym} 1400 930 0 1 {name=l58 sig_type=std_logic lab=gnd}
T {Cw5 20f: wire load estimate} 1510 860 0 0 0.2 0.2 {layer=8}
C {devices/iopin.sym} -500 0 0 0 {name=p1 lab=band_lb}
C {devices/iopin.sym} -500 40 0 0 {name=p2 lab=band_hb}
C {devices/iopin.sym} -500 80 0 0 {name=p3 lab=en_lb}
C {devices/iopin.sym} -500 120 0 0 {name=p4 lab=en_hb}
C {devices/iopin.sym} -500 160 0 0 {name=p5 lab=dis_q1}
C {devices/iopin.sym} -500 200 0 0 {name=p6 lab=dis_lb}
C {devices/iopin.sym} -500 240 0 0 {name=p7 lab=dis_hb}
C {devices/iopin.sym} -500 280 0 0 {name=p8 lab=vcc}
C {devices/iopin.sym} -500 320 0 0 {name=p9 lab=gnd}
