v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
lna_input.sch  input transistor and ladder shunt parts
============================================================} 60 -320 0 0 0.35 0.35 {}
C {devices/iopin.sym} 100 -80 0 1 {name=p1 lab=rfin}
C {devices/iopin.sym} 400 0 0 0 {name=p2 lab=l1a}
C {devices/iopin.sym} 540 0 0 1 {name=p3 lab=c1n}
C {devices/iopin.sym} 960 0 0 1 {name=p4 lab=base}
C {devices/iopin.sym} 960 260 0 1 {name=p5 lab=vb1}
C {devices/iopin.sym} 1520 100 0 0 {name=p6 lab=emit}
C {devices/iopin.sym} 1520 -100 0 0 {name=p7 lab=split}
C {devices/iopin.sym} 100 260 0 1 {name=p8 lab=vss_in}
C {devices/iopin.sym} 100 340 0 1 {name=p9 lab=vss}
C {devices/lab_pin.sym} 160 340 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1260 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=8}
T {Nx=8: 5 mA at 0.63 mA per emitter,
fT near peak, low rb for noise} 1440 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 -50 0 0 {name=Cdc
model=cap_cmim
w=32e-6
l=32e-6
m=1
spiceprefix=X}
T {1.54 pF: DC block,
4 ohm at 24 GHz} 200 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 30 0 0 {name=C1
model=cap_cmim
w=6.3e-6
l=6.3e-6
m=1
spiceprefix=X}
T {61 fF: ladder shunt between L1 and L2,
set for S11 below -11 dB in both bands} 540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1060 290 0 0 {name=Cvb
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X}
T {2 pF: RF ground at the
cold end of Lsh} 1200 270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 640 90 0 1 {name=l1 sig_type=std_logic lab=vss_in}
C {devices/lab_pin.sym} 1360 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 350 0 1 {name=l4 sig_type=std_logic lab=vss_in}
C {devices/lab_pin.sym} 160 260 0 1 {name=l5 sig_type=std_logic lab=vss_in}
N 100 -80 240 -80 {lab=rfin}
N 240 -20 240 0 {lab=l1a}
N 240 0 400 0 {lab=l1a}
N 540 0 640 0 {lab=c1n}
N 640 60 640 90 {lab=vss_in}
N 960 0 1060 0 {lab=base}
N 1060 0 1240 0 {lab=base}
N 1280 -30 1280 -100 {lab=split}
N 1280 -100 1520 -100 {lab=split}
N 1280 30 1280 100 {lab=emit}
N 1280 100 1520 100 {lab=emit}
N 1280 0 1360 0 {lab=vss}
N 960 260 1060 260 {lab=vb1}
N 1060 320 1060 350 {lab=vss_in}
N 100 260 160 260 {lab=vss_in}
N 100 340 160 340 {lab=vss}
