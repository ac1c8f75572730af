v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
cascode_lb.sch  low-band cascode and interstage parts
==========================================================} 0 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -440 0 0 {name=p1 lab=pri}
C {devices/iopin.sym} 120 -440 0 0 {name=p2 lab=sec}
C {devices/iopin.sym} 240 -440 0 0 {name=p3 lab=vb4}
C {devices/iopin.sym} 360 -440 0 0 {name=p4 lab=emit}
C {devices/iopin.sym} 480 -440 0 0 {name=p5 lab=coll}
C {devices/iopin.sym} 600 -440 0 0 {name=p6 lab=rfout}
C {devices/iopin.sym} 720 -440 0 0 {name=p7 lab=en}
C {devices/iopin.sym} 840 -440 0 0 {name=p8 lab=vcc}
C {devices/iopin.sym} 960 -440 0 0 {name=p9 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=6}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=sec}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=gnd}
T {Nx=6: 4.0 mA at 0.67 mA
per emitter, fT near
240 GHz} -30 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 -200 0 0 {name=Q5
model=npn13G2
spiceprefix=X
Nx=6}
C {devices/lab_pin.sym} 280 -230 0 0 {name=l5 sig_type=std_logic lab=coll}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l6 sig_type=std_logic lab=q5b}
C {devices/lab_pin.sym} 280 -170 0 0 {name=l7 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {Nx=6: same density as Q4,
so its VBE is low and
Q4 keeps 0.64 V of VCE} 230 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 -200 0 0 {name=Cp
model=cap_cmim
w=3.52e-6
l=3.52e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l9 sig_type=std_logic lab=pri}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l10 sig_type=std_logic lab=sec}
T {19.1 fF: with the coil
bridge sets the zero
near 41 GHz} 490 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 -200 0 0 {name=Cpri
model=cap_cmim
w=5.11e-6
l=5.11e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 780 -230 0 0 {name=l11 sig_type=std_logic lab=pri}
C {devices/lab_pin.sym} 780 -170 0 0 {name=l12 sig_type=std_logic lab=gnd}
T {40 fF: pads Q2's side
to 70 fF so the poles
move less over corners} 750 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 -200 0 0 {name=Csec
model=cap_cmim
w=4.42e-6
l=4.42e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1040 -230 0 0 {name=l13 sig_type=std_logic lab=sec}
C {devices/lab_pin.sym} 1040 -170 0 0 {name=l14 sig_type=std_logic lab=gnd}
T {30 fF: pads Q4's input
to 70 fF, same reason} 1010 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -200 0 0 {name=Co
model=cap_cmim
w=7e-6
l=7e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1300 -230 0 0 {name=l15 sig_type=std_logic lab=coll}
C {devices/lab_pin.sym} 1300 -170 0 0 {name=l16 sig_type=std_logic lab=rfout}
T {75 fF: series arm of the
high-pass match with Lo
to 50 ohm at 28 GHz} 1270 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 -200 0 0 {name=Rsh
w=1e-6
l=2.82e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1560 -230 0 0 {name=l17 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1560 -170 0 0 {name=l18 sig_type=std_logic lab=coll}
T {799 ohm across Lo. Q4's
Cbc and the inductive base
network turn the output
negative near the band.
This load keeps mu above 1} 1530 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 -200 0 0 {name=Ren
w=1e-6
l=0.89e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l19 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l20 sig_type=std_logic lab=q5b}
T {300 ohm stopper, about
10 uA base current,
under 5 mV drop} 1790 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2080 -200 0 0 {name=Cen
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2080 -230 0 0 {name=l21 sig_type=std_logic lab=q5b}
C {devices/lab_pin.sym} 2080 -170 0 0 {name=l22 sig_type=std_logic lab=gnd}
T {2 pF: RF ground on
Q5's base} 2050 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2340 -200 0 0 {name=Cvb
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2340 -230 0 0 {name=l23 sig_type=std_logic lab=vb4}
C {devices/lab_pin.sym} 2340 -170 0 0 {name=l24 sig_type=std_logic lab=gnd}
T {2 pF: cold end of Ls,
RF ground for the
secondary} 2310 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 -200 0 0 {name=Cdec
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2600 -230 0 0 {name=l25 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2600 -170 0 0 {name=l26 sig_type=std_logic lab=gnd}
T {2 pF undamped: the vcc
ends of Lp and Lo must
be an RF ground} 2570 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2860 -200 0 0 {name=Rdamp
w=10e-6
l=0.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2860 -230 0 0 {name=l27 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 2860 -170 0 0 {name=l28 sig_type=std_logic lab=damp}
T {30 ohm: damps the supply
resonance with Cdamp} 2830 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3120 -200 0 0 {name=Cdamp
model=cap_cmim
w=73e-6
l=73e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 3120 -230 0 0 {name=l29 sig_type=std_logic lab=damp}
C {devices/lab_pin.sym} 3120 -170 0 0 {name=l30 sig_type=std_logic lab=gnd}
T {8 pF: over four times
Cdec} 3090 -130 0 0 0.2 0.2 {}
C {devices/capa.sym} 3380 -200 0 0 {name=Cw1
m=1
value=5f}
C {devices/lab_pin.sym} 3380 -230 0 0 {name=l31 sig_type=std_logic lab=pri}
C {devices/lab_pin.sym} 3380 -170 0 0 {name=l32 sig_type=std_logic lab=gnd}
T {wire load estimate} 3350 -130 0 0 0.2 0.2 {}
C {devices/capa.sym} 3640 -200 0 0 {name=Cw2
m=1
value=5f}
C {devices/lab_pin.sym} 3640 -230 0 0 {name=l33 sig_type=std_logic lab=sec}
C {devices/lab_pin.sym} 3640 -170 0 0 {name=l34 sig_type=std_logic lab=gnd}
T {wire load estimate} 3610 -130 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 -200 0 0 {name=Cw3
m=1
value=5f}
C {devices/lab_pin.sym} 3900 -230 0 0 {name=l35 sig_type=std_logic lab=coll}
C {devices/lab_pin.sym} 3900 -170 0 0 {name=l36 sig_type=std_logic lab=gnd}
T {wire load estimate} 3870 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=Rmid
w=0.5u
l=19.2u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l90 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 0 330 0 0 {name=l91 sig_type=std_logic lab=gnd}
T {10 kohm: holds mid at gnd when off,
else Q5's falling base drags it below gnd} 40 280 0 0 0.2 0.2 {}
