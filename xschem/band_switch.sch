v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
band_switch.sch  band decode for the cascode and bias cells
============================================================} 100 -340 0 0 0.35 0.35 {}
C {devices/iopin.sym} 100 60 0 1 {name=p1 lab=band_lb}
C {devices/iopin.sym} 100 760 0 1 {name=p2 lab=band_hb}
C {devices/iopin.sym} 1640 60 0 0 {name=p3 lab=en_lb}
C {devices/iopin.sym} 1640 760 0 0 {name=p4 lab=en_hb}
C {devices/iopin.sym} 1100 1600 0 0 {name=p5 lab=dis_q1}
C {devices/iopin.sym} 700 140 0 0 {name=p6 lab=dis_lb}
C {devices/iopin.sym} 700 840 0 0 {name=p7 lab=dis_hb}
C {devices/iopin.sym} 160 -100 0 1 {name=p8 lab=vcc}
C {devices/iopin.sym} 160 300 0 1 {name=p9 lab=vss}
T {low band: dis_lb = not band_lb, en_lb = nand (dis_lb, band_hb)} 100 -180 0 0 0.3 0.3 {}
T {high band: dis_hb = not band_hb, en_hb = nand (dis_hb, band_lb)} 100 520 0 0 0.3 0.3 {}
T {standby: dis_q1 = nor (band_lb, band_hb)} 100 1220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPILB
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {W=4: drives the en
buffer and two gates} 420 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=MNILB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {W=2: pull-down
of dis_lb} 420 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPELB
l=0.13u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {W=32: under 2 mV drop
at 40 uA base current} 990 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPOLB
l=0.13u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {W=32: under 2 mV drop
at 40 uA base current} 1400 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=MNELB
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {W=8 each: two in series, still
well under 2 kohm to vss} 1040 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 220 0 0 {name=MNOLB
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=MPIHB
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {W=4: drives the en
buffer and two gates} 420 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 820 0 0 {name=MNIHB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {W=2: pull-down
of dis_hb} 420 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 700 0 0 {name=MPEHB
l=0.13u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {W=32: under 2 mV drop
at 40 uA base current} 990 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 700 0 0 {name=MPOHB
l=0.13u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {W=32: under 2 mV drop
at 40 uA base current} 1400 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 820 0 0 {name=MNEHB
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {W=8 each: two in series, still
well under 2 kohm to vss} 1040 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 920 0 0 {name=MNOHB
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=MPN1
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {W=6 each: series pair,
sized up for the stack} 460 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1520 0 0 {name=MPN2
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1660 0 0 {name=MNN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1660 0 0 {name=MNN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {W=1 each:
parallel pull-downs} 730 1650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l2 sig_type=std_logic lab=band_hb}
C {devices/lab_pin.sym} 840 220 0 0 {name=l3 sig_type=std_logic lab=band_hb}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l5 sig_type=std_logic lab=band_lb}
C {devices/lab_pin.sym} 840 920 0 0 {name=l6 sig_type=std_logic lab=band_lb}
C {devices/lab_pin.sym} 420 1520 0 1 {name=l8 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l9 sig_type=std_logic lab=band_lb}
C {devices/lab_pin.sym} 220 1520 0 0 {name=l10 sig_type=std_logic lab=band_hb}
C {devices/lab_pin.sym} 220 1660 0 0 {name=l11 sig_type=std_logic lab=band_lb}
C {devices/lab_pin.sym} 520 1660 0 0 {name=l12 sig_type=std_logic lab=band_hb}
C {devices/lab_pin.sym} 160 1300 0 0 {name=l13 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 160 1800 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 600 0 0 {name=l15 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 160 1000 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 920 170 0 0 {name=l1 sig_type=std_logic lab=stack_lb}
C {devices/lab_wire.sym} 920 870 0 0 {name=l4 sig_type=std_logic lab=stack_hb}
C {devices/lab_wire.sym} 320 1460 0 0 {name=l7 sig_type=std_logic lab=nor_mid}
N 320 0 320 -30 {lab=vcc}
N 320 120 320 150 {lab=vss}
N 100 60 220 60 {lab=band_lb}
N 220 60 220 0 {lab=band_lb}
N 220 0 280 0 {lab=band_lb}
N 220 60 220 120 {lab=band_lb}
N 220 120 280 120 {lab=band_lb}
N 320 -30 320 -100 {lab=vcc}
N 320 150 320 300 {lab=vss}
N 320 30 320 60 {lab=dis_lb}
N 320 60 320 90 {lab=dis_lb}
N 320 60 600 60 {lab=dis_lb}
N 600 60 700 60 {lab=dis_lb}
N 700 60 700 140 {lab=dis_lb}
N 700 60 820 60 {lab=dis_lb}
N 920 0 920 -30 {lab=vcc}
N 920 220 920 250 {lab=vss}
N 1320 0 1320 -30 {lab=vcc}
N 820 60 820 0 {lab=dis_lb}
N 820 0 880 0 {lab=dis_lb}
N 820 60 820 120 {lab=dis_lb}
N 820 120 880 120 {lab=dis_lb}
N 920 -30 920 -100 {lab=vcc}
N 1320 -30 1320 -100 {lab=vcc}
N 920 30 920 60 {lab=en_lb}
N 920 60 920 90 {lab=en_lb}
N 920 150 920 170 {lab=stack_lb}
N 920 170 920 190 {lab=stack_lb}
N 920 250 920 300 {lab=vss}
N 920 120 1010 120 {lab=vss}
N 1010 120 1010 300 {lab=vss}
N 1320 30 1320 60 {lab=en_lb}
N 1220 0 1280 0 {lab=band_hb}
N 840 220 880 220 {lab=band_hb}
N 920 60 1320 60 {lab=en_lb}
N 1320 60 1480 60 {lab=en_lb}
N 1480 60 1640 60 {lab=en_lb}
N 160 -100 320 -100 {lab=vcc}
N 320 -100 920 -100 {lab=vcc}
N 920 -100 1320 -100 {lab=vcc}
N 160 300 320 300 {lab=vss}
N 320 300 600 300 {lab=vss}
N 600 300 920 300 {lab=vss}
N 920 300 1010 300 {lab=vss}
N 320 700 320 670 {lab=vcc}
N 320 820 320 850 {lab=vss}
N 100 760 220 760 {lab=band_hb}
N 220 760 220 700 {lab=band_hb}
N 220 700 280 700 {lab=band_hb}
N 220 760 220 820 {lab=band_hb}
N 220 820 280 820 {lab=band_hb}
N 320 670 320 600 {lab=vcc}
N 320 850 320 1000 {lab=vss}
N 320 730 320 760 {lab=dis_hb}
N 320 760 320 790 {lab=dis_hb}
N 320 760 600 760 {lab=dis_hb}
N 600 760 700 760 {lab=dis_hb}
N 700 760 700 840 {lab=dis_hb}
N 700 760 820 760 {lab=dis_hb}
N 920 700 920 670 {lab=vcc}
N 920 920 920 950 {lab=vss}
N 1320 700 1320 670 {lab=vcc}
N 820 760 820 700 {lab=dis_hb}
N 820 700 880 700 {lab=dis_hb}
N 820 760 820 820 {lab=dis_hb}
N 820 820 880 820 {lab=dis_hb}
N 920 670 920 600 {lab=vcc}
N 1320 670 1320 600 {lab=vcc}
N 920 730 920 760 {lab=en_hb}
N 920 760 920 790 {lab=en_hb}
N 920 850 920 870 {lab=stack_hb}
N 920 870 920 890 {lab=stack_hb}
N 920 950 920 1000 {lab=vss}
N 920 820 1010 820 {lab=vss}
N 1010 820 1010 1000 {lab=vss}
N 1320 730 1320 760 {lab=en_hb}
N 1220 700 1280 700 {lab=band_lb}
N 840 920 880 920 {lab=band_lb}
N 920 760 1320 760 {lab=en_hb}
N 1320 760 1480 760 {lab=en_hb}
N 1480 760 1640 760 {lab=en_hb}
N 160 600 320 600 {lab=vcc}
N 320 600 920 600 {lab=vcc}
N 920 600 1320 600 {lab=vcc}
N 160 1000 320 1000 {lab=vss}
N 320 1000 600 1000 {lab=vss}
N 600 1000 920 1000 {lab=vss}
N 920 1000 1010 1000 {lab=vss}
N 320 1400 320 1370 {lab=vcc}
N 320 1660 320 1690 {lab=vss}
N 620 1660 620 1690 {lab=vss}
N 320 1370 320 1300 {lab=vcc}
N 320 1430 320 1460 {lab=nor_mid}
N 320 1460 320 1490 {lab=nor_mid}
N 320 1520 420 1520 {lab=vcc}
N 320 1550 320 1600 {lab=dis_q1}
N 320 1600 320 1630 {lab=dis_q1}
N 320 1600 620 1600 {lab=dis_q1}
N 620 1600 620 1630 {lab=dis_q1}
N 320 1690 320 1800 {lab=vss}
N 620 1690 620 1800 {lab=vss}
N 220 1400 280 1400 {lab=band_lb}
N 220 1520 280 1520 {lab=band_hb}
N 220 1660 280 1660 {lab=band_lb}
N 520 1660 580 1660 {lab=band_hb}
N 620 1600 960 1600 {lab=dis_q1}
N 960 1600 1100 1600 {lab=dis_q1}
N 160 1300 320 1300 {lab=vcc}
N 160 1800 320 1800 {lab=vss}
N 320 1800 620 1800 {lab=vss}
