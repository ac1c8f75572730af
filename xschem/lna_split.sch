v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
lna_split.sch  common-base band-split pair
============================================================} 60 -500 0 0 0.35 0.35 {}
C {devices/iopin.sym} 100 0 0 1 {name=p1 lab=split}
C {devices/iopin.sym} 1000 -300 0 0 {name=p2 lab=out_lb}
C {devices/iopin.sym} 1000 300 0 0 {name=p3 lab=out_hb}
C {devices/iopin.sym} 100 -300 0 1 {name=p4 lab=en_lb}
C {devices/iopin.sym} 100 300 0 1 {name=p5 lab=en_hb}
C {devices/iopin.sym} 100 420 0 1 {name=p6 lab=vss_in}
T {low band} 100 -380 0 0 0.3 0.3 {}
T {high band} 100 360 0 0 0.3 0.3 {}
C {devices/iopin.sym} 100 500 0 1 {name=p7 lab=vss}
C {devices/lab_pin.sym} 160 500 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 -160 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=6}
T {Nx=6: 5 mA alone, 2.5 mA with both
paths on, small emitter area at split} 760 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 160 2 1 {name=Q3
model=npn13G2
spiceprefix=X
Nx=6}
T {Nx=6: mirror of Q2
for the high band} 760 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 -220 0 1 {name=Rlb
w=1e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=199}
T {200 ohm: base stopper,
about 1.5 mV drop at 7 uA} 100 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 220 2 1 {name=Rhb
w=1e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value=199}
T {200 ohm: base stopper,
low enough to hold an off base} 100 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 -100 0 0 {name=Clb
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X}
T {2 pF: common-base
RF ground} 100 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 100 2 1 {name=Chb
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X}
T {2 pF: common-base
RF ground} 100 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l2 sig_type=std_logic lab=vss_in}
C {devices/lab_pin.sym} 700 -160 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 50 0 1 {name=l6 sig_type=std_logic lab=vss_in}
C {devices/lab_pin.sym} 700 160 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 420 0 1 {name=l8 sig_type=std_logic lab=vss_in}
C {devices/lab_wire.sym} 520 -160 0 0 {name=l1 sig_type=std_logic lab=b_lb}
C {devices/lab_wire.sym} 520 160 0 0 {name=l5 sig_type=std_logic lab=b_hb}
N 100 -300 420 -300 {lab=en_lb}
N 420 -300 420 -250 {lab=en_lb}
N 420 -190 420 -160 {lab=b_lb}
N 420 -160 520 -160 {lab=b_lb}
N 520 -160 580 -160 {lab=b_lb}
N 420 -160 420 -130 {lab=b_lb}
N 420 -70 420 -50 {lab=vss_in}
N 620 -190 620 -300 {lab=out_lb}
N 620 -300 1000 -300 {lab=out_lb}
N 620 -160 700 -160 {lab=vss}
N 100 0 620 0 {lab=split}
N 620 -130 620 0 {lab=split}
N 100 300 420 300 {lab=en_hb}
N 420 300 420 250 {lab=en_hb}
N 420 190 420 160 {lab=b_hb}
N 420 160 520 160 {lab=b_hb}
N 520 160 580 160 {lab=b_hb}
N 420 160 420 130 {lab=b_hb}
N 420 70 420 50 {lab=vss_in}
N 620 190 620 300 {lab=out_hb}
N 620 300 1000 300 {lab=out_hb}
N 620 160 700 160 {lab=vss}
N 620 130 620 0 {lab=split}
N 100 420 160 420 {lab=vss_in}
N 100 500 160 500 {lab=vss}
