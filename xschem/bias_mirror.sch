v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bias_mirror.sch  replica bias for Q1 and the Q4 pair
============================================================} 100 -480 0 0 0.35 0.35 {}
C {devices/iopin.sym} 160 260 0 1 {name=p1 lab=iref}
C {devices/iopin.sym} 1900 380 0 0 {name=p2 lab=vb1}
C {devices/iopin.sym} 3100 380 0 0 {name=p3 lab=vb4_lb}
C {devices/iopin.sym} 4300 380 0 0 {name=p4 lab=vb4_hb}
C {devices/iopin.sym} 160 -220 0 1 {name=p5 lab=dis_q1}
C {devices/iopin.sym} 160 -180 0 1 {name=p6 lab=dis_lb}
C {devices/iopin.sym} 160 -140 0 1 {name=p7 lab=dis_hb}
C {devices/iopin.sym} 160 -100 0 1 {name=p8 lab=vcc}
C {devices/iopin.sym} 160 560 0 1 {name=p9 lab=vss}
T {reference and pmos mirror} 100 -280 0 0 0.3 0.3 {}
T {vb1 replica} 1000 -280 0 0 0.3 0.3 {}
T {vb4_lb replica} 2200 -280 0 0 0.3 0.3 {}
T {vb4_hb replica} 3400 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 300 340 0 0 {name=QR1
model=npn13G2
spiceprefix=X
Nx=6}
T {two of Nx=6: the model is fitted for Nx 1 to 10;
12 emitters at 8 uA keep the pin near 0.82 V at -40 C} 160 170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 340 0 0 {name=QR2
model=npn13G2
spiceprefix=X
Nx=6}
C {sg13g2_pr/npn13G2.sym} 740 340 0 0 {name=QM
model=npn13G2
spiceprefix=X
Nx=10}
T {Nx=10: 10/12 of iref,
83 uA into two PMOS fingers} 860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 1 {name=MPD
l=0.3u
w=9.24u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {ng=2 W=4.62 per finger: 41.7 uA each,
trimmed for base current} 440 -60 0 0 0.2 0.2 {}
T {L=0.3: about a third of the gate
capacitance of L=0.5, so the mirror
settles well inside 20 ns} 440 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 0 0 0 {name=MP1
l=0.21u
w=72u
ng=15
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {ng=15 at L=0.21: about 0.78 mA,
Q1 density on Nx=1, for Q1's noise} 1310 -40 0 0 0.2 0.2 {}
T {W=4.8 a finger; the shorter L keeps
the row's footprint and finger count} 1310 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 120 0 0 {name=MS1
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {W=20 in two 10 um fingers:
series switch, under 20 mV drop} 1380 90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1180 340 0 0 {name=QP1
model=npn13G2
spiceprefix=X
Nx=1}
T {Nx=1: replica diode} 1330 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 250 0 1 {name=RB1
w=0.5u
l=3.225u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=1.8k}
T {8 x (R_feed + Lsh
20.7 ohm), tracks
Q1 base drop} 820 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 440 0 0 {name=RE1
w=40u
l=0.555u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=5.36}
T {8 x Le1 0.66 ohm} 1350 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 300 0 0 {name=RF1
w=2u
l=1.29u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=202}
T {R_feed 200 ohm: 0.4 ns
with the 2 pF pin bypass} 1800 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 320 0 0 {name=MN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {W=1: pulls the replica
node low when off} 1640 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 0 0 0 {name=MP4L
l=0.3u
w=76.8u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {ng=16: 0.667 mA,
Q4 density on Nx=1} 2510 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 120 0 0 {name=MS4L
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {W=20 in two 10 um fingers:
series switch, under 20 mV drop} 2580 90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2380 340 0 0 {name=QP4L
model=npn13G2
spiceprefix=X
Nx=1}
T {Nx=1: replica diode} 2530 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2280 250 0 1 {name=RB4L
w=0.5u
l=2.185u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=1.26k}
T {6 x (R_feed + Ls
6.7 ohm), tracks
Q4 base drop} 2020 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 440 0 0 {name=RE4L
w=10u
l=1.78u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=53.3}
T {6 x the DC resistance of a 500 pH
Le4 (8.8 ohm); with Le4 at 400 pH
Q4 runs at about 4.3 mA} 2550 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3020 300 0 0 {name=RF4L
w=2u
l=1.29u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=202}
T {R_feed 200 ohm: 0.4 ns
with the 2 pF pin bypass} 3000 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 320 0 0 {name=MN4L
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {W=1: pulls the replica
node low when off} 2840 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 0 0 0 {name=MP4H
l=0.3u
w=76.8u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {ng=16: 0.667 mA,
Q4 density on Nx=1} 3710 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 120 0 0 {name=MS4H
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
T {W=20 in two 10 um fingers:
series switch, under 20 mV drop} 3780 90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3580 340 0 0 {name=QP4H
model=npn13G2
spiceprefix=X
Nx=1}
T {Nx=1: replica diode} 3730 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3480 250 0 1 {name=RB4H
w=0.5u
l=2.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=1.27k}
T {6 x (R_feed + Ls
8.1 ohm), tracks
Q4 base drop} 3220 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 440 0 0 {name=RE4H
w=10u
l=1.16u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=37.1}
T {6 x the DC resistance of Le4
(250 pH, 6.1 ohm), so the replica's
emitter drop tracks Q4's} 3750 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4220 300 0 0 {name=RF4H
w=2u
l=1.29u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=202}
T {R_feed 200 ohm: 0.4 ns
with the 2 pF pin bypass} 4200 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 320 0 0 {name=MN4H
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {W=1: pulls the replica
node low when off} 4040 420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 390 340 0 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 590 340 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 830 340 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 -60 0 1 {name=l4 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1200 -60 0 1 {name=l6 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1100 120 0 0 {name=l8 sig_type=std_logic lab=dis_q1}
C {devices/lab_pin.sym} 1300 120 0 1 {name=l9 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1280 340 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l14 sig_type=std_logic lab=dis_q1}
C {devices/lab_pin.sym} 2400 -60 0 1 {name=l15 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2300 120 0 0 {name=l17 sig_type=std_logic lab=dis_lb}
C {devices/lab_pin.sym} 2500 120 0 1 {name=l18 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2480 340 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 320 0 0 {name=l23 sig_type=std_logic lab=dis_lb}
C {devices/lab_pin.sym} 3600 -60 0 1 {name=l24 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3500 120 0 0 {name=l26 sig_type=std_logic lab=dis_hb}
C {devices/lab_pin.sym} 3700 120 0 1 {name=l27 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 3680 340 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3920 320 0 0 {name=l32 sig_type=std_logic lab=dis_hb}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l33 sig_type=std_logic lab=dis_q1}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l34 sig_type=std_logic lab=dis_lb}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l35 sig_type=std_logic lab=dis_hb}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l36 sig_type=std_logic lab=vcc}
C {devices/lab_wire.sym} 760 160 0 0 {name=l5 sig_type=std_logic lab=pgate}
C {devices/lab_wire.sym} 1200 60 0 0 {name=l7 sig_type=std_logic lab=drain_q1}
C {devices/lab_wire.sym} 1350 260 0 0 {name=l10 sig_type=std_logic lab=rep_q1}
C {devices/lab_wire.sym} 1130 340 0 0 {name=l11 sig_type=std_logic lab=base_q1}
C {devices/lab_wire.sym} 1200 390 0 0 {name=l13 sig_type=std_logic lab=emit_q1}
C {devices/lab_wire.sym} 2400 60 0 0 {name=l16 sig_type=std_logic lab=drain_lb}
C {devices/lab_wire.sym} 2550 260 0 0 {name=l19 sig_type=std_logic lab=rep_lb}
C {devices/lab_wire.sym} 2330 340 0 0 {name=l20 sig_type=std_logic lab=base_lb}
C {devices/lab_wire.sym} 2400 390 0 0 {name=l22 sig_type=std_logic lab=emit_lb}
C {devices/lab_wire.sym} 3600 60 0 0 {name=l25 sig_type=std_logic lab=drain_hb}
C {devices/lab_wire.sym} 3750 260 0 0 {name=l28 sig_type=std_logic lab=rep_hb}
C {devices/lab_wire.sym} 3530 340 0 0 {name=l29 sig_type=std_logic lab=base_hb}
C {devices/lab_wire.sym} 3600 390 0 0 {name=l31 sig_type=std_logic lab=emit_hb}
N 320 310 320 260 {lab=iref}
N 260 260 260 340 {lab=iref}
N 260 340 280 340 {lab=iref}
N 520 310 520 260 {lab=iref}
N 460 260 460 340 {lab=iref}
N 460 340 480 340 {lab=iref}
N 160 260 260 260 {lab=iref}
N 260 260 320 260 {lab=iref}
N 320 260 460 260 {lab=iref}
N 460 260 520 260 {lab=iref}
N 520 260 680 260 {lab=iref}
N 680 260 680 340 {lab=iref}
N 680 340 720 340 {lab=iref}
N 320 340 390 340 {lab=vss}
N 320 370 320 560 {lab=vss}
N 520 340 590 340 {lab=vss}
N 520 370 520 560 {lab=vss}
N 760 340 830 340 {lab=vss}
N 760 370 760 560 {lab=vss}
N 760 0 760 -30 {lab=vcc}
N 760 -30 760 -60 {lab=vcc}
N 760 310 760 160 {lab=pgate}
N 760 160 760 60 {lab=pgate}
N 760 60 760 30 {lab=pgate}
N 760 60 820 60 {lab=pgate}
N 820 60 820 0 {lab=pgate}
N 820 0 800 0 {lab=pgate}
N 820 0 820 -100 {lab=pgate}
N 1200 0 1200 -30 {lab=vcc}
N 1200 -30 1200 -60 {lab=vcc}
N 1160 0 1140 0 {lab=pgate}
N 1140 0 1140 -100 {lab=pgate}
N 1200 30 1200 60 {lab=drain_q1}
N 1200 60 1200 90 {lab=drain_q1}
N 1160 120 1100 120 {lab=dis_q1}
N 1200 120 1300 120 {lab=vcc}
N 1200 150 1200 220 {lab=rep_q1}
N 1200 220 1200 260 {lab=rep_q1}
N 1200 260 1200 310 {lab=rep_q1}
N 1200 220 1080 220 {lab=rep_q1}
N 1200 260 1350 260 {lab=rep_q1}
N 1350 260 1620 260 {lab=rep_q1}
N 1620 260 1820 260 {lab=rep_q1}
N 1620 260 1620 290 {lab=rep_q1}
N 1820 260 1820 270 {lab=rep_q1}
N 1080 280 1080 340 {lab=base_q1}
N 1080 340 1130 340 {lab=base_q1}
N 1130 340 1160 340 {lab=base_q1}
N 1200 340 1280 340 {lab=vss}
N 1200 370 1200 390 {lab=emit_q1}
N 1200 390 1200 410 {lab=emit_q1}
N 1200 470 1200 560 {lab=vss}
N 1620 320 1620 350 {lab=vss}
N 1580 320 1520 320 {lab=dis_q1}
N 1620 350 1620 560 {lab=vss}
N 1820 330 1820 380 {lab=vb1}
N 1820 380 1900 380 {lab=vb1}
N 2400 0 2400 -30 {lab=vcc}
N 2400 -30 2400 -60 {lab=vcc}
N 2360 0 2340 0 {lab=pgate}
N 2340 0 2340 -100 {lab=pgate}
N 2400 30 2400 60 {lab=drain_lb}
N 2400 60 2400 90 {lab=drain_lb}
N 2360 120 2300 120 {lab=dis_lb}
N 2400 120 2500 120 {lab=vcc}
N 2400 150 2400 220 {lab=rep_lb}
N 2400 220 2400 260 {lab=rep_lb}
N 2400 260 2400 310 {lab=rep_lb}
N 2400 220 2280 220 {lab=rep_lb}
N 2400 260 2550 260 {lab=rep_lb}
N 2550 260 2820 260 {lab=rep_lb}
N 2820 260 3020 260 {lab=rep_lb}
N 2820 260 2820 290 {lab=rep_lb}
N 3020 260 3020 270 {lab=rep_lb}
N 2280 280 2280 340 {lab=base_lb}
N 2280 340 2330 340 {lab=base_lb}
N 2330 340 2360 340 {lab=base_lb}
N 2400 340 2480 340 {lab=vss}
N 2400 370 2400 390 {lab=emit_lb}
N 2400 390 2400 410 {lab=emit_lb}
N 2400 470 2400 560 {lab=vss}
N 2820 320 2820 350 {lab=vss}
N 2780 320 2720 320 {lab=dis_lb}
N 2820 350 2820 560 {lab=vss}
N 3020 330 3020 380 {lab=vb4_lb}
N 3020 380 3100 380 {lab=vb4_lb}
N 3600 0 3600 -30 {lab=vcc}
N 3600 -30 3600 -60 {lab=vcc}
N 3560 0 3540 0 {lab=pgate}
N 3540 0 3540 -100 {lab=pgate}
N 3600 30 3600 60 {lab=drain_hb}
N 3600 60 3600 90 {lab=drain_hb}
N 3560 120 3500 120 {lab=dis_hb}
N 3600 120 3700 120 {lab=vcc}
N 3600 150 3600 220 {lab=rep_hb}
N 3600 220 3600 260 {lab=rep_hb}
N 3600 260 3600 310 {lab=rep_hb}
N 3600 220 3480 220 {lab=rep_hb}
N 3600 260 3750 260 {lab=rep_hb}
N 3750 260 4020 260 {lab=rep_hb}
N 4020 260 4220 260 {lab=rep_hb}
N 4020 260 4020 290 {lab=rep_hb}
N 4220 260 4220 270 {lab=rep_hb}
N 3480 280 3480 340 {lab=base_hb}
N 3480 340 3530 340 {lab=base_hb}
N 3530 340 3560 340 {lab=base_hb}
N 3600 340 3680 340 {lab=vss}
N 3600 370 3600 390 {lab=emit_hb}
N 3600 390 3600 410 {lab=emit_hb}
N 3600 470 3600 560 {lab=vss}
N 4020 320 4020 350 {lab=vss}
N 3980 320 3920 320 {lab=dis_hb}
N 4020 350 4020 560 {lab=vss}
N 4220 330 4220 380 {lab=vb4_hb}
N 4220 380 4300 380 {lab=vb4_hb}
N 820 -100 1140 -100 {lab=pgate}
N 1140 -100 2340 -100 {lab=pgate}
N 2340 -100 3540 -100 {lab=pgate}
N 160 560 320 560 {lab=vss}
N 320 560 520 560 {lab=vss}
N 520 560 760 560 {lab=vss}
N 760 560 1200 560 {lab=vss}
N 1200 560 1620 560 {lab=vss}
N 1620 560 2400 560 {lab=vss}
N 2400 560 2820 560 {lab=vss}
N 2820 560 3600 560 {lab=vss}
N 3600 560 4020 560 {lab=vss}
N 160 -220 220 -220 {lab=dis_q1}
N 160 -180 220 -180 {lab=dis_lb}
N 160 -140 220 -140 {lab=dis_hb}
N 160 -100 220 -100 {lab=vcc}
