v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* lna_input.sch  input transistor and ladder shunt parts
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {lna_input} 0 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=rfin}
C {devices/iopin.sym} 0 -260 0 0 {name=p2 lab=l1a}
C {devices/iopin.sym} 0 -220 0 0 {name=p3 lab=c1n}
C {devices/iopin.sym} 0 -180 0 0 {name=p4 lab=base}
C {devices/iopin.sym} 0 -140 0 0 {name=p5 lab=vb1}
C {devices/iopin.sym} 0 -100 0 0 {name=p6 lab=emit}
C {devices/iopin.sym} 0 -60 0 0 {name=p7 lab=split}
C {devices/iopin.sym} 0 -20 0 0 {name=p8 lab=vcc}
C {devices/iopin.sym} 0 20 0 0 {name=p9 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 -220 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=8}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l1 sig_type=std_logic lab=split}
C {devices/lab_pin.sym} 380 -220 0 0 {name=l2 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l3 sig_type=std_logic lab=emit}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l4 sig_type=std_logic lab=gnd}
T {Nx=8: 5 mA at 0.63 mA per emitter,\nfT near peak, low rb for noise} 340 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 660 -220 0 0 {name=Cdc
model=cap_cmim
w=32e-6
l=32e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 660 -250 0 0 {name=l5 sig_type=std_logic lab=rfin}
C {devices/lab_pin.sym} 660 -190 0 0 {name=l6 sig_type=std_logic lab=l1a}
T {1.54 pF: DC block,\n4 ohm at 24 GHz} 600 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 -220 0 0 {name=C1
model=cap_cmim
w=6.3e-6
l=6.3e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 920 -250 0 0 {name=l7 sig_type=std_logic lab=c1n}
C {devices/lab_pin.sym} 920 -190 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {61 fF: ladder shunt between L1 and L2,\nset for S11 below -11 dB in both bands} 860 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1180 -220 0 0 {name=Cvb
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l9 sig_type=std_logic lab=vb1}
C {devices/lab_pin.sym} 1180 -190 0 0 {name=l10 sig_type=std_logic lab=gnd}
T {2 pF: RF ground at the\ncold end of Lsh} 1120 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=Rd
w=10e-6
l=0.9e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 400 70 0 0 {name=l11 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 400 130 0 0 {name=l12 sig_type=std_logic lab=vd}
T {30 ohm: damps the supply\ninductance against the decoupling} 340 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 660 100 0 0 {name=Cd
model=cap_cmim
w=51.5e-6
l=51.5e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 660 70 0 0 {name=l13 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} 660 130 0 0 {name=l14 sig_type=std_logic lab=gnd}
T {4 pF: damping branch on vcc} 600 160 0 0 0.2 0.2 {}
C {devices/capa.sym} 920 100 0 0 {name=Cw1
m=1
value=5f}
C {devices/lab_pin.sym} 920 70 0 0 {name=l15 sig_type=std_logic lab=base}
C {devices/lab_pin.sym} 920 130 0 0 {name=l16 sig_type=std_logic lab=gnd}
T {Cw1: wire load estimate\n(base route to Lsh and L2)} 860 160 0 0 0.2 0.2 {}
