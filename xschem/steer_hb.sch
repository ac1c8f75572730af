v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
steer_hb.sch  Steering array of one cascode
============================================================
Written by xschem/steer_array.py from its unit table} 0 -700 0 0 0.35 0.35 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=emit}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=dump}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=on}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=off}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss_band}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=substrate}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=steer0}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=steer1}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=steer2}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=steer3}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=steer4}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=steer5}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=steer6}
C {devices/ipin.sym} -400 560 0 0 {name=p15 lab=steer7}
C {devices/ipin.sym} -400 600 0 0 {name=p16 lab=steer_n0}
C {devices/ipin.sym} -400 640 0 0 {name=p17 lab=steer_n1}
C {devices/ipin.sym} -400 680 0 0 {name=p18 lab=steer_n2}
C {devices/ipin.sym} -400 720 0 0 {name=p19 lab=steer_n3}
C {devices/ipin.sym} -400 760 0 0 {name=p20 lab=steer_n4}
C {devices/ipin.sym} -400 800 0 0 {name=p21 lab=steer_n5}
C {devices/ipin.sym} -400 840 0 0 {name=p22 lab=steer_n6}
C {devices/ipin.sym} -400 880 0 0 {name=p23 lab=steer_n7}
T {13 units always on the output side} 0 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -420 0 0 {name=Pfix
l=0.13u
w=13u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l1 sig_type=std_logic lab=b_f}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l2 sig_type=std_logic lab=substrate}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l3 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l4 sig_type=std_logic lab=on}
T {gate held low: the same switch
in every unit's base path} 60 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -420 0 0 {name=Qf1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 220 -450 0 1 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 180 -420 0 0 {name=l6 sig_type=std_logic lab=b_f}
C {devices/lab_pin.sym} 220 -390 0 1 {name=l7 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l8 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 260 -300 0 0 {name=Cf1
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 260 -330 0 0 {name=l9 sig_type=std_logic lab=b_f}
C {devices/lab_pin.sym} 260 -270 0 0 {name=l10 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 400 -420 0 0 {name=Qf2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l11 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 -420 0 0 {name=l12 sig_type=std_logic lab=b_f}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l13 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l14 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 460 -300 0 0 {name=Cf2
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 460 -330 0 0 {name=l15 sig_type=std_logic lab=b_f}
C {devices/lab_pin.sym} 460 -270 0 0 {name=l16 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 600 -420 0 0 {name=Qf3
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l17 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 580 -420 0 0 {name=l18 sig_type=std_logic lab=b_f}
C {devices/lab_pin.sym} 620 -390 0 1 {name=l19 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l20 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 660 -300 0 0 {name=Cf3
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 660 -330 0 0 {name=l21 sig_type=std_logic lab=b_f}
C {devices/lab_pin.sym} 660 -270 0 0 {name=l22 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 800 -420 0 0 {name=Qf4
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 820 -450 0 1 {name=l23 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 780 -420 0 0 {name=l24 sig_type=std_logic lab=b_f}
C {devices/lab_pin.sym} 820 -390 0 1 {name=l25 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 820 -420 0 1 {name=l26 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 860 -300 0 0 {name=Cf4
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 860 -330 0 0 {name=l27 sig_type=std_logic lab=b_f}
C {devices/lab_pin.sym} 860 -270 0 0 {name=l28 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 1000 -420 0 0 {name=Qf5
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 980 -420 0 0 {name=l30 sig_type=std_logic lab=b_f}
C {devices/lab_pin.sym} 1020 -390 0 1 {name=l31 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l32 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 1060 -300 0 0 {name=Cf5
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -330 0 0 {name=l33 sig_type=std_logic lab=b_f}
C {devices/lab_pin.sym} 1060 -270 0 0 {name=l34 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 1200 -420 0 0 {name=Qf6
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1220 -450 0 1 {name=l35 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 -420 0 0 {name=l36 sig_type=std_logic lab=b_f}
C {devices/lab_pin.sym} 1220 -390 0 1 {name=l37 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 1220 -420 0 1 {name=l38 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 1260 -300 0 0 {name=Cf6
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1260 -330 0 0 {name=l39 sig_type=std_logic lab=b_f}
C {devices/lab_pin.sym} 1260 -270 0 0 {name=l40 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 1400 -420 0 0 {name=Qf7
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1420 -450 0 1 {name=l41 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1380 -420 0 0 {name=l42 sig_type=std_logic lab=b_f}
C {devices/lab_pin.sym} 1420 -390 0 1 {name=l43 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 1420 -420 0 1 {name=l44 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 1460 -300 0 0 {name=Cf7
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1460 -330 0 0 {name=l45 sig_type=std_logic lab=b_f}
C {devices/lab_pin.sym} 1460 -270 0 0 {name=l46 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 1600 -420 0 0 {name=Qf8
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1620 -450 0 1 {name=l47 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1580 -420 0 0 {name=l48 sig_type=std_logic lab=b_f}
C {devices/lab_pin.sym} 1620 -390 0 1 {name=l49 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 1620 -420 0 1 {name=l50 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 1660 -300 0 0 {name=Cf8
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1660 -330 0 0 {name=l51 sig_type=std_logic lab=b_f}
C {devices/lab_pin.sym} 1660 -270 0 0 {name=l52 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 1800 -420 0 0 {name=Qf9
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1820 -450 0 1 {name=l53 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1780 -420 0 0 {name=l54 sig_type=std_logic lab=b_f}
C {devices/lab_pin.sym} 1820 -390 0 1 {name=l55 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 1820 -420 0 1 {name=l56 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 1860 -300 0 0 {name=Cf9
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1860 -330 0 0 {name=l57 sig_type=std_logic lab=b_f}
C {devices/lab_pin.sym} 1860 -270 0 0 {name=l58 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 2000 -420 0 0 {name=Qf10
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 2020 -450 0 1 {name=l59 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1980 -420 0 0 {name=l60 sig_type=std_logic lab=b_f}
C {devices/lab_pin.sym} 2020 -390 0 1 {name=l61 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 2020 -420 0 1 {name=l62 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 2060 -300 0 0 {name=Cf10
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2060 -330 0 0 {name=l63 sig_type=std_logic lab=b_f}
C {devices/lab_pin.sym} 2060 -270 0 0 {name=l64 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 2200 -420 0 0 {name=Qf11
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 2220 -450 0 1 {name=l65 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2180 -420 0 0 {name=l66 sig_type=std_logic lab=b_f}
C {devices/lab_pin.sym} 2220 -390 0 1 {name=l67 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 2220 -420 0 1 {name=l68 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 2260 -300 0 0 {name=Cf11
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2260 -330 0 0 {name=l69 sig_type=std_logic lab=b_f}
C {devices/lab_pin.sym} 2260 -270 0 0 {name=l70 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 2400 -420 0 0 {name=Qf12
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 2420 -450 0 1 {name=l71 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2380 -420 0 0 {name=l72 sig_type=std_logic lab=b_f}
C {devices/lab_pin.sym} 2420 -390 0 1 {name=l73 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 2420 -420 0 1 {name=l74 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 2460 -300 0 0 {name=Cf12
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2460 -330 0 0 {name=l75 sig_type=std_logic lab=b_f}
C {devices/lab_pin.sym} 2460 -270 0 0 {name=l76 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 2600 -420 0 0 {name=Qf13
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 2620 -450 0 1 {name=l77 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2580 -420 0 0 {name=l78 sig_type=std_logic lab=b_f}
C {devices/lab_pin.sym} 2620 -390 0 1 {name=l79 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 2620 -420 0 1 {name=l80 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 2660 -300 0 0 {name=Cf13
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2660 -330 0 0 {name=l81 sig_type=std_logic lab=b_f}
C {devices/lab_pin.sym} 2660 -270 0 0 {name=l82 sig_type=std_logic lab=vss_band}
T {group 1: 3 unit pairs, dumped from state 1} 0 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=Pon_o0
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 310 0 1 {name=l83 sig_type=std_logic lab=b_o0}
C {devices/lab_pin.sym} -20 280 0 0 {name=l84 sig_type=std_logic lab=steer0}
C {devices/lab_pin.sym} 20 250 0 1 {name=l85 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 20 280 0 1 {name=l86 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=Poff_o0
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l87 sig_type=std_logic lab=b_o0}
C {devices/lab_pin.sym} -20 400 0 0 {name=l88 sig_type=std_logic lab=steer_n0}
C {devices/lab_pin.sym} 20 370 0 1 {name=l89 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 20 400 0 1 {name=l90 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=Pon_d0
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 730 0 1 {name=l91 sig_type=std_logic lab=b_d0}
C {devices/lab_pin.sym} -20 700 0 0 {name=l92 sig_type=std_logic lab=steer_n0}
C {devices/lab_pin.sym} 20 670 0 1 {name=l93 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 20 700 0 1 {name=l94 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 820 0 0 {name=Poff_d0
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l95 sig_type=std_logic lab=b_d0}
C {devices/lab_pin.sym} -20 820 0 0 {name=l96 sig_type=std_logic lab=steer0}
C {devices/lab_pin.sym} 20 790 0 1 {name=l97 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 20 820 0 1 {name=l98 sig_type=std_logic lab=on}
C {sg13g2_pr/npn13G2.sym} 200 340 0 0 {name=Qo0_1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 220 310 0 1 {name=l99 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 180 340 0 0 {name=l100 sig_type=std_logic lab=b_o0}
C {devices/lab_pin.sym} 220 370 0 1 {name=l101 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 220 340 0 1 {name=l102 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 260 460 0 0 {name=Co0_1
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 260 430 0 0 {name=l103 sig_type=std_logic lab=b_o0}
C {devices/lab_pin.sym} 260 490 0 0 {name=l104 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 200 760 0 0 {name=Qd0_1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 220 730 0 1 {name=l105 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 180 760 0 0 {name=l106 sig_type=std_logic lab=b_d0}
C {devices/lab_pin.sym} 220 790 0 1 {name=l107 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 220 760 0 1 {name=l108 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 260 880 0 0 {name=Cd0_1
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 260 850 0 0 {name=l109 sig_type=std_logic lab=b_d0}
C {devices/lab_pin.sym} 260 910 0 0 {name=l110 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 400 340 0 0 {name=Qo0_2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 420 310 0 1 {name=l111 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 340 0 0 {name=l112 sig_type=std_logic lab=b_o0}
C {devices/lab_pin.sym} 420 370 0 1 {name=l113 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 420 340 0 1 {name=l114 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 460 460 0 0 {name=Co0_2
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 460 430 0 0 {name=l115 sig_type=std_logic lab=b_o0}
C {devices/lab_pin.sym} 460 490 0 0 {name=l116 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 400 760 0 0 {name=Qd0_2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 420 730 0 1 {name=l117 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 380 760 0 0 {name=l118 sig_type=std_logic lab=b_d0}
C {devices/lab_pin.sym} 420 790 0 1 {name=l119 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 420 760 0 1 {name=l120 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 460 880 0 0 {name=Cd0_2
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 460 850 0 0 {name=l121 sig_type=std_logic lab=b_d0}
C {devices/lab_pin.sym} 460 910 0 0 {name=l122 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 600 340 0 0 {name=Qo0_3
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 620 310 0 1 {name=l123 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 580 340 0 0 {name=l124 sig_type=std_logic lab=b_o0}
C {devices/lab_pin.sym} 620 370 0 1 {name=l125 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 620 340 0 1 {name=l126 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 660 460 0 0 {name=Co0_3
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 660 430 0 0 {name=l127 sig_type=std_logic lab=b_o0}
C {devices/lab_pin.sym} 660 490 0 0 {name=l128 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 600 760 0 0 {name=Qd0_3
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 620 730 0 1 {name=l129 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 580 760 0 0 {name=l130 sig_type=std_logic lab=b_d0}
C {devices/lab_pin.sym} 620 790 0 1 {name=l131 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 620 760 0 1 {name=l132 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 660 880 0 0 {name=Cd0_3
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 660 850 0 0 {name=l133 sig_type=std_logic lab=b_d0}
C {devices/lab_pin.sym} 660 910 0 0 {name=l134 sig_type=std_logic lab=vss_band}
T {group 2: 3 unit pairs, dumped from state 2} 0 1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1180 0 0 {name=Pon_o1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l135 sig_type=std_logic lab=b_o1}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l136 sig_type=std_logic lab=steer1}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l137 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l138 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=Poff_o1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l139 sig_type=std_logic lab=b_o1}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l140 sig_type=std_logic lab=steer_n1}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l141 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l142 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=Pon_d1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l143 sig_type=std_logic lab=b_d1}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l144 sig_type=std_logic lab=steer_n1}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l145 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l146 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1720 0 0 {name=Poff_d1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1750 0 1 {name=l147 sig_type=std_logic lab=b_d1}
C {devices/lab_pin.sym} -20 1720 0 0 {name=l148 sig_type=std_logic lab=steer1}
C {devices/lab_pin.sym} 20 1690 0 1 {name=l149 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 20 1720 0 1 {name=l150 sig_type=std_logic lab=on}
C {sg13g2_pr/npn13G2.sym} 200 1240 0 0 {name=Qo1_1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 220 1210 0 1 {name=l151 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 180 1240 0 0 {name=l152 sig_type=std_logic lab=b_o1}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l153 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 220 1240 0 1 {name=l154 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 260 1360 0 0 {name=Co1_1
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 260 1330 0 0 {name=l155 sig_type=std_logic lab=b_o1}
C {devices/lab_pin.sym} 260 1390 0 0 {name=l156 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 200 1660 0 0 {name=Qd1_1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 220 1630 0 1 {name=l157 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 180 1660 0 0 {name=l158 sig_type=std_logic lab=b_d1}
C {devices/lab_pin.sym} 220 1690 0 1 {name=l159 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 220 1660 0 1 {name=l160 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 260 1780 0 0 {name=Cd1_1
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 260 1750 0 0 {name=l161 sig_type=std_logic lab=b_d1}
C {devices/lab_pin.sym} 260 1810 0 0 {name=l162 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 400 1240 0 0 {name=Qo1_2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 420 1210 0 1 {name=l163 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 1240 0 0 {name=l164 sig_type=std_logic lab=b_o1}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l165 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 420 1240 0 1 {name=l166 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 460 1360 0 0 {name=Co1_2
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 460 1330 0 0 {name=l167 sig_type=std_logic lab=b_o1}
C {devices/lab_pin.sym} 460 1390 0 0 {name=l168 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 400 1660 0 0 {name=Qd1_2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l169 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 380 1660 0 0 {name=l170 sig_type=std_logic lab=b_d1}
C {devices/lab_pin.sym} 420 1690 0 1 {name=l171 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 420 1660 0 1 {name=l172 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 460 1780 0 0 {name=Cd1_2
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 460 1750 0 0 {name=l173 sig_type=std_logic lab=b_d1}
C {devices/lab_pin.sym} 460 1810 0 0 {name=l174 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 600 1240 0 0 {name=Qo1_3
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 620 1210 0 1 {name=l175 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 580 1240 0 0 {name=l176 sig_type=std_logic lab=b_o1}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l177 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 620 1240 0 1 {name=l178 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 660 1360 0 0 {name=Co1_3
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 660 1330 0 0 {name=l179 sig_type=std_logic lab=b_o1}
C {devices/lab_pin.sym} 660 1390 0 0 {name=l180 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 600 1660 0 0 {name=Qd1_3
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 620 1630 0 1 {name=l181 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 580 1660 0 0 {name=l182 sig_type=std_logic lab=b_d1}
C {devices/lab_pin.sym} 620 1690 0 1 {name=l183 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 620 1660 0 1 {name=l184 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 660 1780 0 0 {name=Cd1_3
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 660 1750 0 0 {name=l185 sig_type=std_logic lab=b_d1}
C {devices/lab_pin.sym} 660 1810 0 0 {name=l186 sig_type=std_logic lab=vss_band}
T {group 3: 2 unit pairs, dumped from state 3} 0 1940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=Pon_o2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l187 sig_type=std_logic lab=b_o2}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l188 sig_type=std_logic lab=steer2}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l189 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l190 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=Poff_o2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l191 sig_type=std_logic lab=b_o2}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l192 sig_type=std_logic lab=steer_n2}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l193 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l194 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2500 0 0 {name=Pon_d2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l195 sig_type=std_logic lab=b_d2}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l196 sig_type=std_logic lab=steer_n2}
C {devices/lab_pin.sym} 20 2470 0 1 {name=l197 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 20 2500 0 1 {name=l198 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2620 0 0 {name=Poff_d2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 2650 0 1 {name=l199 sig_type=std_logic lab=b_d2}
C {devices/lab_pin.sym} -20 2620 0 0 {name=l200 sig_type=std_logic lab=steer2}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l201 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 20 2620 0 1 {name=l202 sig_type=std_logic lab=on}
C {sg13g2_pr/npn13G2.sym} 200 2140 0 0 {name=Qo2_1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 220 2110 0 1 {name=l203 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 180 2140 0 0 {name=l204 sig_type=std_logic lab=b_o2}
C {devices/lab_pin.sym} 220 2170 0 1 {name=l205 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 220 2140 0 1 {name=l206 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 260 2260 0 0 {name=Co2_1
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 260 2230 0 0 {name=l207 sig_type=std_logic lab=b_o2}
C {devices/lab_pin.sym} 260 2290 0 0 {name=l208 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 200 2560 0 0 {name=Qd2_1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 220 2530 0 1 {name=l209 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 180 2560 0 0 {name=l210 sig_type=std_logic lab=b_d2}
C {devices/lab_pin.sym} 220 2590 0 1 {name=l211 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 220 2560 0 1 {name=l212 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 260 2680 0 0 {name=Cd2_1
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 260 2650 0 0 {name=l213 sig_type=std_logic lab=b_d2}
C {devices/lab_pin.sym} 260 2710 0 0 {name=l214 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 400 2140 0 0 {name=Qo2_2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 420 2110 0 1 {name=l215 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 2140 0 0 {name=l216 sig_type=std_logic lab=b_o2}
C {devices/lab_pin.sym} 420 2170 0 1 {name=l217 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 420 2140 0 1 {name=l218 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 460 2260 0 0 {name=Co2_2
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 460 2230 0 0 {name=l219 sig_type=std_logic lab=b_o2}
C {devices/lab_pin.sym} 460 2290 0 0 {name=l220 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 400 2560 0 0 {name=Qd2_2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 420 2530 0 1 {name=l221 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 380 2560 0 0 {name=l222 sig_type=std_logic lab=b_d2}
C {devices/lab_pin.sym} 420 2590 0 1 {name=l223 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 420 2560 0 1 {name=l224 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 460 2680 0 0 {name=Cd2_2
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 460 2650 0 0 {name=l225 sig_type=std_logic lab=b_d2}
C {devices/lab_pin.sym} 460 2710 0 0 {name=l226 sig_type=std_logic lab=vss_band}
T {group 4: 3 unit pairs, dumped from state 4} 0 2840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2980 0 0 {name=Pon_o3
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 3010 0 1 {name=l227 sig_type=std_logic lab=b_o3}
C {devices/lab_pin.sym} -20 2980 0 0 {name=l228 sig_type=std_logic lab=steer3}
C {devices/lab_pin.sym} 20 2950 0 1 {name=l229 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 20 2980 0 1 {name=l230 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3100 0 0 {name=Poff_o3
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 3130 0 1 {name=l231 sig_type=std_logic lab=b_o3}
C {devices/lab_pin.sym} -20 3100 0 0 {name=l232 sig_type=std_logic lab=steer_n3}
C {devices/lab_pin.sym} 20 3070 0 1 {name=l233 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 20 3100 0 1 {name=l234 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3400 0 0 {name=Pon_d3
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 3430 0 1 {name=l235 sig_type=std_logic lab=b_d3}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l236 sig_type=std_logic lab=steer_n3}
C {devices/lab_pin.sym} 20 3370 0 1 {name=l237 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 20 3400 0 1 {name=l238 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3520 0 0 {name=Poff_d3
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 3550 0 1 {name=l239 sig_type=std_logic lab=b_d3}
C {devices/lab_pin.sym} -20 3520 0 0 {name=l240 sig_type=std_logic lab=steer3}
C {devices/lab_pin.sym} 20 3490 0 1 {name=l241 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 20 3520 0 1 {name=l242 sig_type=std_logic lab=on}
C {sg13g2_pr/npn13G2.sym} 200 3040 0 0 {name=Qo3_1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 220 3010 0 1 {name=l243 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 180 3040 0 0 {name=l244 sig_type=std_logic lab=b_o3}
C {devices/lab_pin.sym} 220 3070 0 1 {name=l245 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 220 3040 0 1 {name=l246 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 260 3160 0 0 {name=Co3_1
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 260 3130 0 0 {name=l247 sig_type=std_logic lab=b_o3}
C {devices/lab_pin.sym} 260 3190 0 0 {name=l248 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 200 3460 0 0 {name=Qd3_1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 220 3430 0 1 {name=l249 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 180 3460 0 0 {name=l250 sig_type=std_logic lab=b_d3}
C {devices/lab_pin.sym} 220 3490 0 1 {name=l251 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 220 3460 0 1 {name=l252 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 260 3580 0 0 {name=Cd3_1
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 260 3550 0 0 {name=l253 sig_type=std_logic lab=b_d3}
C {devices/lab_pin.sym} 260 3610 0 0 {name=l254 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 400 3040 0 0 {name=Qo3_2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 420 3010 0 1 {name=l255 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 3040 0 0 {name=l256 sig_type=std_logic lab=b_o3}
C {devices/lab_pin.sym} 420 3070 0 1 {name=l257 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 420 3040 0 1 {name=l258 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 460 3160 0 0 {name=Co3_2
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 460 3130 0 0 {name=l259 sig_type=std_logic lab=b_o3}
C {devices/lab_pin.sym} 460 3190 0 0 {name=l260 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 400 3460 0 0 {name=Qd3_2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 420 3430 0 1 {name=l261 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 380 3460 0 0 {name=l262 sig_type=std_logic lab=b_d3}
C {devices/lab_pin.sym} 420 3490 0 1 {name=l263 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 420 3460 0 1 {name=l264 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 460 3580 0 0 {name=Cd3_2
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 460 3550 0 0 {name=l265 sig_type=std_logic lab=b_d3}
C {devices/lab_pin.sym} 460 3610 0 0 {name=l266 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 600 3040 0 0 {name=Qo3_3
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 620 3010 0 1 {name=l267 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 580 3040 0 0 {name=l268 sig_type=std_logic lab=b_o3}
C {devices/lab_pin.sym} 620 3070 0 1 {name=l269 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 620 3040 0 1 {name=l270 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 660 3160 0 0 {name=Co3_3
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 660 3130 0 0 {name=l271 sig_type=std_logic lab=b_o3}
C {devices/lab_pin.sym} 660 3190 0 0 {name=l272 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 600 3460 0 0 {name=Qd3_3
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 620 3430 0 1 {name=l273 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 580 3460 0 0 {name=l274 sig_type=std_logic lab=b_d3}
C {devices/lab_pin.sym} 620 3490 0 1 {name=l275 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 620 3460 0 1 {name=l276 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 660 3580 0 0 {name=Cd3_3
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 660 3550 0 0 {name=l277 sig_type=std_logic lab=b_d3}
C {devices/lab_pin.sym} 660 3610 0 0 {name=l278 sig_type=std_logic lab=vss_band}
T {group 5: 2 unit pairs, dumped from state 5} 0 3740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3880 0 0 {name=Pon_o4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 3910 0 1 {name=l279 sig_type=std_logic lab=b_o4}
C {devices/lab_pin.sym} -20 3880 0 0 {name=l280 sig_type=std_logic lab=steer4}
C {devices/lab_pin.sym} 20 3850 0 1 {name=l281 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 20 3880 0 1 {name=l282 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4000 0 0 {name=Poff_o4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 4030 0 1 {name=l283 sig_type=std_logic lab=b_o4}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l284 sig_type=std_logic lab=steer_n4}
C {devices/lab_pin.sym} 20 3970 0 1 {name=l285 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 20 4000 0 1 {name=l286 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4300 0 0 {name=Pon_d4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 4330 0 1 {name=l287 sig_type=std_logic lab=b_d4}
C {devices/lab_pin.sym} -20 4300 0 0 {name=l288 sig_type=std_logic lab=steer_n4}
C {devices/lab_pin.sym} 20 4270 0 1 {name=l289 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 20 4300 0 1 {name=l290 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4420 0 0 {name=Poff_d4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 4450 0 1 {name=l291 sig_type=std_logic lab=b_d4}
C {devices/lab_pin.sym} -20 4420 0 0 {name=l292 sig_type=std_logic lab=steer4}
C {devices/lab_pin.sym} 20 4390 0 1 {name=l293 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 20 4420 0 1 {name=l294 sig_type=std_logic lab=on}
C {sg13g2_pr/npn13G2.sym} 200 3940 0 0 {name=Qo4_1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 220 3910 0 1 {name=l295 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 180 3940 0 0 {name=l296 sig_type=std_logic lab=b_o4}
C {devices/lab_pin.sym} 220 3970 0 1 {name=l297 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 220 3940 0 1 {name=l298 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 260 4060 0 0 {name=Co4_1
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 260 4030 0 0 {name=l299 sig_type=std_logic lab=b_o4}
C {devices/lab_pin.sym} 260 4090 0 0 {name=l300 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 200 4360 0 0 {name=Qd4_1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 220 4330 0 1 {name=l301 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 180 4360 0 0 {name=l302 sig_type=std_logic lab=b_d4}
C {devices/lab_pin.sym} 220 4390 0 1 {name=l303 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 220 4360 0 1 {name=l304 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 260 4480 0 0 {name=Cd4_1
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 260 4450 0 0 {name=l305 sig_type=std_logic lab=b_d4}
C {devices/lab_pin.sym} 260 4510 0 0 {name=l306 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 400 3940 0 0 {name=Qo4_2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 420 3910 0 1 {name=l307 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 3940 0 0 {name=l308 sig_type=std_logic lab=b_o4}
C {devices/lab_pin.sym} 420 3970 0 1 {name=l309 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 420 3940 0 1 {name=l310 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 460 4060 0 0 {name=Co4_2
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 460 4030 0 0 {name=l311 sig_type=std_logic lab=b_o4}
C {devices/lab_pin.sym} 460 4090 0 0 {name=l312 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 400 4360 0 0 {name=Qd4_2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 420 4330 0 1 {name=l313 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 380 4360 0 0 {name=l314 sig_type=std_logic lab=b_d4}
C {devices/lab_pin.sym} 420 4390 0 1 {name=l315 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 420 4360 0 1 {name=l316 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 460 4480 0 0 {name=Cd4_2
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 460 4450 0 0 {name=l317 sig_type=std_logic lab=b_d4}
C {devices/lab_pin.sym} 460 4510 0 0 {name=l318 sig_type=std_logic lab=vss_band}
T {group 6: 2 unit pairs, dumped from state 6} 0 4640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4780 0 0 {name=Pon_o5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 4810 0 1 {name=l319 sig_type=std_logic lab=b_o5}
C {devices/lab_pin.sym} -20 4780 0 0 {name=l320 sig_type=std_logic lab=steer5}
C {devices/lab_pin.sym} 20 4750 0 1 {name=l321 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 20 4780 0 1 {name=l322 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4900 0 0 {name=Poff_o5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 4930 0 1 {name=l323 sig_type=std_logic lab=b_o5}
C {devices/lab_pin.sym} -20 4900 0 0 {name=l324 sig_type=std_logic lab=steer_n5}
C {devices/lab_pin.sym} 20 4870 0 1 {name=l325 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 20 4900 0 1 {name=l326 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5200 0 0 {name=Pon_d5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 5230 0 1 {name=l327 sig_type=std_logic lab=b_d5}
C {devices/lab_pin.sym} -20 5200 0 0 {name=l328 sig_type=std_logic lab=steer_n5}
C {devices/lab_pin.sym} 20 5170 0 1 {name=l329 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 20 5200 0 1 {name=l330 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5320 0 0 {name=Poff_d5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 5350 0 1 {name=l331 sig_type=std_logic lab=b_d5}
C {devices/lab_pin.sym} -20 5320 0 0 {name=l332 sig_type=std_logic lab=steer5}
C {devices/lab_pin.sym} 20 5290 0 1 {name=l333 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 20 5320 0 1 {name=l334 sig_type=std_logic lab=on}
C {sg13g2_pr/npn13G2.sym} 200 4840 0 0 {name=Qo5_1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 220 4810 0 1 {name=l335 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 180 4840 0 0 {name=l336 sig_type=std_logic lab=b_o5}
C {devices/lab_pin.sym} 220 4870 0 1 {name=l337 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 220 4840 0 1 {name=l338 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 260 4960 0 0 {name=Co5_1
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 260 4930 0 0 {name=l339 sig_type=std_logic lab=b_o5}
C {devices/lab_pin.sym} 260 4990 0 0 {name=l340 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 200 5260 0 0 {name=Qd5_1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 220 5230 0 1 {name=l341 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 180 5260 0 0 {name=l342 sig_type=std_logic lab=b_d5}
C {devices/lab_pin.sym} 220 5290 0 1 {name=l343 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 220 5260 0 1 {name=l344 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 260 5380 0 0 {name=Cd5_1
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 260 5350 0 0 {name=l345 sig_type=std_logic lab=b_d5}
C {devices/lab_pin.sym} 260 5410 0 0 {name=l346 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 400 4840 0 0 {name=Qo5_2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 420 4810 0 1 {name=l347 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 4840 0 0 {name=l348 sig_type=std_logic lab=b_o5}
C {devices/lab_pin.sym} 420 4870 0 1 {name=l349 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 420 4840 0 1 {name=l350 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 460 4960 0 0 {name=Co5_2
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 460 4930 0 0 {name=l351 sig_type=std_logic lab=b_o5}
C {devices/lab_pin.sym} 460 4990 0 0 {name=l352 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 400 5260 0 0 {name=Qd5_2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 420 5230 0 1 {name=l353 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 380 5260 0 0 {name=l354 sig_type=std_logic lab=b_d5}
C {devices/lab_pin.sym} 420 5290 0 1 {name=l355 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 420 5260 0 1 {name=l356 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 460 5380 0 0 {name=Cd5_2
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 460 5350 0 0 {name=l357 sig_type=std_logic lab=b_d5}
C {devices/lab_pin.sym} 460 5410 0 0 {name=l358 sig_type=std_logic lab=vss_band}
T {group 7: 2 unit pairs, dumped from state 7} 0 5540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5680 0 0 {name=Pon_o6
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 5710 0 1 {name=l359 sig_type=std_logic lab=b_o6}
C {devices/lab_pin.sym} -20 5680 0 0 {name=l360 sig_type=std_logic lab=steer6}
C {devices/lab_pin.sym} 20 5650 0 1 {name=l361 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 20 5680 0 1 {name=l362 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5800 0 0 {name=Poff_o6
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 5830 0 1 {name=l363 sig_type=std_logic lab=b_o6}
C {devices/lab_pin.sym} -20 5800 0 0 {name=l364 sig_type=std_logic lab=steer_n6}
C {devices/lab_pin.sym} 20 5770 0 1 {name=l365 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 20 5800 0 1 {name=l366 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6100 0 0 {name=Pon_d6
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 6130 0 1 {name=l367 sig_type=std_logic lab=b_d6}
C {devices/lab_pin.sym} -20 6100 0 0 {name=l368 sig_type=std_logic lab=steer_n6}
C {devices/lab_pin.sym} 20 6070 0 1 {name=l369 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 20 6100 0 1 {name=l370 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6220 0 0 {name=Poff_d6
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 6250 0 1 {name=l371 sig_type=std_logic lab=b_d6}
C {devices/lab_pin.sym} -20 6220 0 0 {name=l372 sig_type=std_logic lab=steer6}
C {devices/lab_pin.sym} 20 6190 0 1 {name=l373 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 20 6220 0 1 {name=l374 sig_type=std_logic lab=on}
C {sg13g2_pr/npn13G2.sym} 200 5740 0 0 {name=Qo6_1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 220 5710 0 1 {name=l375 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 180 5740 0 0 {name=l376 sig_type=std_logic lab=b_o6}
C {devices/lab_pin.sym} 220 5770 0 1 {name=l377 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 220 5740 0 1 {name=l378 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 260 5860 0 0 {name=Co6_1
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 260 5830 0 0 {name=l379 sig_type=std_logic lab=b_o6}
C {devices/lab_pin.sym} 260 5890 0 0 {name=l380 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 200 6160 0 0 {name=Qd6_1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 220 6130 0 1 {name=l381 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 180 6160 0 0 {name=l382 sig_type=std_logic lab=b_d6}
C {devices/lab_pin.sym} 220 6190 0 1 {name=l383 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 220 6160 0 1 {name=l384 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 260 6280 0 0 {name=Cd6_1
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 260 6250 0 0 {name=l385 sig_type=std_logic lab=b_d6}
C {devices/lab_pin.sym} 260 6310 0 0 {name=l386 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 400 5740 0 0 {name=Qo6_2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 420 5710 0 1 {name=l387 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 5740 0 0 {name=l388 sig_type=std_logic lab=b_o6}
C {devices/lab_pin.sym} 420 5770 0 1 {name=l389 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 420 5740 0 1 {name=l390 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 460 5860 0 0 {name=Co6_2
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 460 5830 0 0 {name=l391 sig_type=std_logic lab=b_o6}
C {devices/lab_pin.sym} 460 5890 0 0 {name=l392 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 400 6160 0 0 {name=Qd6_2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 420 6130 0 1 {name=l393 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 380 6160 0 0 {name=l394 sig_type=std_logic lab=b_d6}
C {devices/lab_pin.sym} 420 6190 0 1 {name=l395 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 420 6160 0 1 {name=l396 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 460 6280 0 0 {name=Cd6_2
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 460 6250 0 0 {name=l397 sig_type=std_logic lab=b_d6}
C {devices/lab_pin.sym} 460 6310 0 0 {name=l398 sig_type=std_logic lab=vss_band}
T {group 8: 2 unit pairs, dumped from state 8} 0 6440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6580 0 0 {name=Pon_o7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 6610 0 1 {name=l399 sig_type=std_logic lab=b_o7}
C {devices/lab_pin.sym} -20 6580 0 0 {name=l400 sig_type=std_logic lab=steer7}
C {devices/lab_pin.sym} 20 6550 0 1 {name=l401 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 20 6580 0 1 {name=l402 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6700 0 0 {name=Poff_o7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 6730 0 1 {name=l403 sig_type=std_logic lab=b_o7}
C {devices/lab_pin.sym} -20 6700 0 0 {name=l404 sig_type=std_logic lab=steer_n7}
C {devices/lab_pin.sym} 20 6670 0 1 {name=l405 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 20 6700 0 1 {name=l406 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 7000 0 0 {name=Pon_d7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 7030 0 1 {name=l407 sig_type=std_logic lab=b_d7}
C {devices/lab_pin.sym} -20 7000 0 0 {name=l408 sig_type=std_logic lab=steer_n7}
C {devices/lab_pin.sym} 20 6970 0 1 {name=l409 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 20 7000 0 1 {name=l410 sig_type=std_logic lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 7120 0 0 {name=Poff_d7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 7150 0 1 {name=l411 sig_type=std_logic lab=b_d7}
C {devices/lab_pin.sym} -20 7120 0 0 {name=l412 sig_type=std_logic lab=steer7}
C {devices/lab_pin.sym} 20 7090 0 1 {name=l413 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 20 7120 0 1 {name=l414 sig_type=std_logic lab=on}
C {sg13g2_pr/npn13G2.sym} 200 6640 0 0 {name=Qo7_1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 220 6610 0 1 {name=l415 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 180 6640 0 0 {name=l416 sig_type=std_logic lab=b_o7}
C {devices/lab_pin.sym} 220 6670 0 1 {name=l417 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 220 6640 0 1 {name=l418 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 260 6760 0 0 {name=Co7_1
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 260 6730 0 0 {name=l419 sig_type=std_logic lab=b_o7}
C {devices/lab_pin.sym} 260 6790 0 0 {name=l420 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 200 7060 0 0 {name=Qd7_1
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 220 7030 0 1 {name=l421 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 180 7060 0 0 {name=l422 sig_type=std_logic lab=b_d7}
C {devices/lab_pin.sym} 220 7090 0 1 {name=l423 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 220 7060 0 1 {name=l424 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 260 7180 0 0 {name=Cd7_1
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 260 7150 0 0 {name=l425 sig_type=std_logic lab=b_d7}
C {devices/lab_pin.sym} 260 7210 0 0 {name=l426 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 400 6640 0 0 {name=Qo7_2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 420 6610 0 1 {name=l427 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 6640 0 0 {name=l428 sig_type=std_logic lab=b_o7}
C {devices/lab_pin.sym} 420 6670 0 1 {name=l429 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 420 6640 0 1 {name=l430 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 460 6760 0 0 {name=Co7_2
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 460 6730 0 0 {name=l431 sig_type=std_logic lab=b_o7}
C {devices/lab_pin.sym} 460 6790 0 0 {name=l432 sig_type=std_logic lab=vss_band}
C {sg13g2_pr/npn13G2.sym} 400 7060 0 0 {name=Qd7_2
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 420 7030 0 1 {name=l433 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 380 7060 0 0 {name=l434 sig_type=std_logic lab=b_d7}
C {devices/lab_pin.sym} 420 7090 0 1 {name=l435 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 420 7060 0 1 {name=l436 sig_type=std_logic lab=substrate}
C {sg13g2_pr/cap_cmim.sym} 460 7180 0 0 {name=Cd7_2
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 460 7150 0 0 {name=l437 sig_type=std_logic lab=b_d7}
C {devices/lab_pin.sym} 460 7210 0 0 {name=l438 sig_type=std_logic lab=vss_band}
