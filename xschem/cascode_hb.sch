v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
cascode_hb.sch  high-band cascode and interstage parts
============================================================} 100 -800 0 0 0.35 0.35 {}
C {devices/iopin.sym} 100 0 0 1 {name=p1 lab=pri}
C {devices/iopin.sym} 1120 200 0 0 {name=p2 lab=sec}
C {devices/iopin.sym} 100 220 0 1 {name=p3 lab=vb4}
C {devices/iopin.sym} 1720 240 0 0 {name=p4 lab=emit}
C {devices/iopin.sym} 1880 -380 0 0 {name=p5 lab=coll}
C {devices/iopin.sym} 2520 -200 0 0 {name=p6 lab=rfout}
C {devices/iopin.sym} 100 -480 0 1 {name=p7 lab=vcc}
C {devices/iopin.sym} 100 380 0 1 {name=p8 lab=vss_hb}
T {interstage} 100 -640 0 0 0.3 0.3 {}
T {cascode} 1500 -640 0 0 0.3 0.3 {}
T {output} 2120 -640 0 0 0.3 0.3 {}
T {supply decoupling} 2660 -640 0 0 0.3 0.3 {}
C {devices/iopin.sym} 100 460 0 1 {name=p9 lab=vss_in}
C {devices/lab_pin.sym} 160 460 0 1 {name=l30 sig_type=std_logic lab=vss_in}
C {devices/iopin.sym} 100 540 0 1 {name=p10 lab=vss}
C {devices/lab_pin.sym} 160 540 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 10 0 1 {name=l23 sig_type=std_logic lab=vss_in}
C {devices/lab_pin.sym} 260 -440 0 1 {name=l40 sig_type=std_logic lab=vcc_in}
C {devices/lab_pin.sym} 2720 -440 0 1 {name=l41 sig_type=std_logic lab=vcc_in}
C {devices/lab_pin.sym} 2040 -440 0 1 {name=l43 sig_type=std_logic lab=vcc_hb}
C {devices/lab_pin.sym} 3020 -440 0 1 {name=l44 sig_type=std_logic lab=vcc_hb}
C {sg13g2_pr/rppd.sym} 3700 -360 0 0 {name=Rfin
w=42.1e-6
l=0.5e-6
model=rppd
body=vss_hb
spiceprefix=X
b=0
m=1
value=4}
T {4 ohm, the other cascode's in
parallel: 2 ohm feed of vcc_in,
10 mV at 5 mA. Lets Cdp hold vcc_in
to vss_in apart from the cascodes} 3760 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4100 -360 0 0 {name=Rfo
w=84.2e-6
l=0.5e-6
model=rppd
body=vss_hb
spiceprefix=X
b=0
m=1
value=2}
T {2 ohm feed of vcc_hb,
8 mV of Q4's headroom at 4 mA} 4160 -420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3700 -330 0 1 {name=l50 sig_type=std_logic lab=vcc_in}
C {devices/lab_pin.sym} 4100 -330 0 1 {name=l51 sig_type=std_logic lab=vcc_hb}
C {devices/iopin.sym} 100 -560 0 1 {name=p11 lab=vcc_in}
C {devices/lab_pin.sym} 160 -560 0 1 {name=l52 sig_type=std_logic lab=vcc_in}
C {devices/iopin.sym} 100 -640 0 1 {name=p12 lab=vcc_hb}
C {devices/lab_pin.sym} 160 -640 0 1 {name=l53 sig_type=std_logic lab=vcc_hb}
C {sg13g2_pr/npn13G2.sym} 1700 100 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=10}
T {Nx=10 at the replica's density,
about 6 mA. The gain it adds ahead
of the steering array keeps state 8's
partition noise within the NF limit
at the slow corner} 1860 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 30 0 0 {name=Cp
model=cap_cmim
w=4.14e-6
l=4.14e-6
m=1
spiceprefix=X}
T {26.4 fF: with the coil
bridge sets the zero
near 29 GHz} 1040 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2360 -270 0 0 {name=Co
model=cap_cmim
w=6.25e-6
l=6.25e-6
m=1
spiceprefix=X}
T {60 fF: series arm of the
high-pass match with Lo
to 50 ohm at 39 GHz} 2480 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 -120 0 0 {name=Rpri
w=2.0e-6
l=4.5e-6
model=rppd
body=vss_hb
spiceprefix=X
b=0
m=1
value=620}
T {620 ohm: loads the primary so
the gain lands near 18 dB at typ,
and flattens the spread over corners} 420 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2040 -390 0 0 {name=Rsh
w=1e-6
l=1.2e-6
model=rppd
body=vss_hb
spiceprefix=X
b=0
m=1
value=378}
T {380 ohm across Lo. Q4's
Cbc and the inductive base
network turn the output
negative near the band.
This load keeps mu above 1} 1890 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 250 0 0 {name=Cvb
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X}
T {2 pF: cold end of Ls,
RF ground for the secondary} 410 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2720 -60 0 0 {name=Cdp
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X}
T {1.95 pF, 2.1 ohm at 39 GHz:
RF ground at the vcc end of Lp} 2740 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3020 -60 0 0 {name=Cdo
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X}
T {1.95 pF, 2.1 ohm at 39 GHz:
RF ground at the vcc end of Lo} 3040 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3340 -200 0 0 {name=Rdamp
w=28e-6
l=0.9e-6
model=rppd
body=vss_hb
spiceprefix=X
b=0
m=1
value=10.9}
T {10.9 ohm: damps the supply
resonance with Cdamp} 3490 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3340 -60 0 0 {name=Cdamp1
model=cap_cmim
w=67e-6
l=67e-6
m=1
spiceprefix=X}
T {26.9 pF in four MIM instances of 6.7 pF
(the kit draws at most 8 pF each): with
the other cascode's branch, seven times
the undamped decoupling, damping factor
0.7 on the bench's 0.5 nH} 3490 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1790 100 0 1 {name=l2 sig_type=std_logic lab=vss_hb}
C {devices/lab_wire.sym} 1720 -20 0 0 {name=l1 sig_type=std_logic lab=mid}
C {devices/lab_wire.sym} 3340 -130 0 0 {name=l6 sig_type=std_logic lab=damp}
N 260 -440 260 -150 {lab=vcc_in}
N 260 -90 260 0 {lab=pri}
N 100 0 260 0 {lab=pri}
N 260 0 820 0 {lab=pri}
N 820 0 1020 0 {lab=pri}
N 1120 100 1120 200 {lab=sec}
N 1020 60 1020 100 {lab=sec}
N 1020 100 1120 100 {lab=sec}
N 1120 100 1460 100 {lab=sec}
N 1460 100 1680 100 {lab=sec}
N 1720 -90 1720 -20 {lab=mid}
N 1720 -20 1720 70 {lab=mid}
N 1720 100 1790 100 {lab=vss_hb}
N 1720 130 1720 240 {lab=emit}
N 1720 -150 1720 -300 {lab=coll}
N 1720 -300 1880 -300 {lab=coll}
N 1880 -300 2040 -300 {lab=coll}
N 2040 -300 2200 -300 {lab=coll}
N 2200 -300 2360 -300 {lab=coll}
N 1880 -300 1880 -380 {lab=coll}
N 2040 -440 2040 -420 {lab=vcc_hb}
N 2040 -360 2040 -300 {lab=coll}
N 2360 -240 2360 -200 {lab=rfout}
N 2360 -200 2520 -200 {lab=rfout}
N 2720 -440 2720 -90 {lab=vcc_in}
N 2720 -30 2720 10 {lab=vss_in}
N 3020 -440 3020 -90 {lab=vcc_hb}
N 3020 -30 3020 380 {lab=vss_hb}
N 3340 -480 3340 -230 {lab=vcc}
N 3340 -170 3340 -130 {lab=damp}
N 3340 -130 3340 -90 {lab=damp}
N 3340 -30 3340 380 {lab=vss_hb}
N 100 220 260 220 {lab=vb4}
N 260 280 260 380 {lab=vss_hb}
N 100 -480 260 -480 {lab=vcc}
N 260 -480 1580 -480 {lab=vcc}
N 1580 -480 2040 -480 {lab=vcc}
N 2040 -480 2720 -480 {lab=vcc}
N 2720 -480 3020 -480 {lab=vcc}
N 3020 -480 3340 -480 {lab=vcc}
N 100 380 260 380 {lab=vss_hb}
N 260 380 820 380 {lab=vss_hb}
N 820 380 1460 380 {lab=vss_hb}
N 1460 380 2200 380 {lab=vss_hb}
N 2200 380 2720 380 {lab=vss_hb}
N 2720 380 3020 380 {lab=vss_hb}
N 3020 380 3340 380 {lab=vss_hb}
N 100 460 160 460 {lab=vss_in}
N 100 540 160 540 {lab=vss}
N 3340 -480 3700 -480 {lab=vcc}
N 3700 -480 3700 -390 {lab=vcc}
N 3700 -480 4100 -480 {lab=vcc}
N 4100 -480 4100 -390 {lab=vcc}
N 100 -560 160 -560 {lab=vcc_in}
N 100 -640 160 -640 {lab=vcc_hb}
C {sg13g2_pr/cap_cmim.sym} 3420 160 0 0 {name=Cdamp2
model=cap_cmim
w=67e-6
l=67e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 3420 130 0 1 {name=l901 sig_type=std_logic lab=damp}
C {devices/lab_pin.sym} 3420 190 0 1 {name=l902 sig_type=std_logic lab=vss_hb}
C {sg13g2_pr/cap_cmim.sym} 3500 160 0 0 {name=Cdamp3
model=cap_cmim
w=67e-6
l=67e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 3500 130 0 1 {name=l903 sig_type=std_logic lab=damp}
C {devices/lab_pin.sym} 3500 190 0 1 {name=l904 sig_type=std_logic lab=vss_hb}
C {sg13g2_pr/cap_cmim.sym} 3580 160 0 0 {name=Cdamp4
model=cap_cmim
w=67e-6
l=67e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 3580 130 0 1 {name=l905 sig_type=std_logic lab=damp}
C {devices/lab_pin.sym} 3580 190 0 1 {name=l906 sig_type=std_logic lab=vss_hb}
C {steer_hb.sym} 2000 800 0 0 {name=xarray}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l907 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 2120 820 0 1 {name=l908 sig_type=std_logic lab=coll}
C {devices/lab_pin.sym} 2120 840 0 1 {name=l909 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2120 860 0 1 {name=l910 sig_type=std_logic lab=vcc_hb}
C {devices/lab_pin.sym} 2120 880 0 1 {name=l911 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 2120 900 0 1 {name=l912 sig_type=std_logic lab=vss_hb}
C {devices/lab_pin.sym} 2120 920 0 1 {name=l913 sig_type=std_logic lab=vss_hb}
C {devices/lab_pin.sym} 1880 800 0 0 {name=l914 sig_type=std_logic lab=steer0}
C {devices/lab_pin.sym} 1880 820 0 0 {name=l915 sig_type=std_logic lab=steer1}
C {devices/lab_pin.sym} 1880 840 0 0 {name=l916 sig_type=std_logic lab=steer2}
C {devices/lab_pin.sym} 1880 860 0 0 {name=l917 sig_type=std_logic lab=steer3}
C {devices/lab_pin.sym} 1880 880 0 0 {name=l918 sig_type=std_logic lab=steer4}
C {devices/lab_pin.sym} 1880 900 0 0 {name=l919 sig_type=std_logic lab=steer5}
C {devices/lab_pin.sym} 1880 920 0 0 {name=l920 sig_type=std_logic lab=steer6}
C {devices/lab_pin.sym} 1880 940 0 0 {name=l921 sig_type=std_logic lab=steer7}
C {devices/lab_pin.sym} 1880 960 0 0 {name=l922 sig_type=std_logic lab=steer_n0}
C {devices/lab_pin.sym} 1880 980 0 0 {name=l923 sig_type=std_logic lab=steer_n1}
C {devices/lab_pin.sym} 1880 1000 0 0 {name=l924 sig_type=std_logic lab=steer_n2}
C {devices/lab_pin.sym} 1880 1020 0 0 {name=l925 sig_type=std_logic lab=steer_n3}
C {devices/lab_pin.sym} 1880 1040 0 0 {name=l926 sig_type=std_logic lab=steer_n4}
C {devices/lab_pin.sym} 1880 1060 0 0 {name=l927 sig_type=std_logic lab=steer_n5}
C {devices/lab_pin.sym} 1880 1080 0 0 {name=l928 sig_type=std_logic lab=steer_n6}
C {devices/lab_pin.sym} 1880 1100 0 0 {name=l929 sig_type=std_logic lab=steer_n7}
T {32 units of Nx=1 share Q4's 4 mA at 0.125 mA
each. 32 units keep every state within
0.2 dB of its step, and Nx=1 keeps the
output node near 90 fF. Each unit draws
its own mismatch. Its substrate ties go
to vss_hb: 32 collectors put about 45 fF
of collector-substrate capacitance on the
output node, and that current through the
vss pin closed a loop near 66 GHz} 2160 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 700 0 0 {name=Roff_t
w=0.5e-6
l=1.2e-6
model=rppd
body=vss_hb
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2600 670 0 1 {name=l930 sig_type=std_logic lab=vcc_hb}
C {devices/lab_pin.sym} 2600 730 0 1 {name=l931 sig_type=std_logic lab=off}
C {sg13g2_pr/rppd.sym} 2600 820 0 0 {name=Roff_b
w=0.5e-6
l=4.8e-6
model=rppd
body=vss_hb
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2600 790 0 1 {name=l932 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 2600 850 0 1 {name=l933 sig_type=std_logic lab=foot}
C {sg13g2_pr/cap_cmim.sym} 2720 760 0 0 {name=Coff
model=cap_cmim
w=72e-6
l=72e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2720 730 0 1 {name=l934 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 2720 790 0 1 {name=l935 sig_type=std_logic lab=vss_hb}
T {off level 0.8 vcc_hb, 0.3 V below
the on level, from 750 and 2.6k,
so it moves within 7 ns of a band
change. 7.8 pF holds it within 0.2 V
when 19 unit bases switch at once} 2780 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3100 700 0 0 {name=Rdump
w=20e-6
l=0.5e-6
model=rppd
body=vss_hb
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 3100 670 0 1 {name=l936 sig_type=std_logic lab=vcc_hb}
C {devices/lab_pin.sym} 3100 730 0 1 {name=l937 sig_type=std_logic lab=dump}
C {sg13g2_pr/cap_cmim.sym} 3200 820 0 0 {name=Cdump1
model=cap_cmim
w=55e-6
l=55e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 3200 790 0 1 {name=l938 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 3200 850 0 1 {name=l939 sig_type=std_logic lab=vss_hb}
C {sg13g2_pr/cap_cmim.sym} 3280 820 0 0 {name=Cdump2
model=cap_cmim
w=55e-6
l=55e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 3280 790 0 1 {name=l940 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 3280 850 0 1 {name=l941 sig_type=std_logic lab=vss_hb}
T {dump node: 9 pF to vss_hb and a
10 ohm feed keep the dumped RF current
off Lo's cold end} 3360 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 560 0 0 {name=Phold
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2920 530 0 1 {name=l946 sig_type=std_logic lab=vcc_hb}
C {devices/lab_pin.sym} 2880 560 0 0 {name=l947 sig_type=std_logic lab=band}
C {devices/lab_pin.sym} 2920 590 0 1 {name=l948 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 2920 560 0 1 {name=l949 sig_type=std_logic lab=vcc_hb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 940 0 0 {name=Nfoot
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2600 910 0 1 {name=l942 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 2560 940 0 0 {name=l943 sig_type=std_logic lab=band}
C {devices/lab_pin.sym} 2600 970 0 1 {name=l944 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2600 940 0 1 {name=l945 sig_type=std_logic lab=vss_hb}
T {band line low: the divider's foot opens and
Phold lifts the off level to the on level, so
the inactive array and both arrays in standby
hold every base on and draw no current} 2660 900 0 0 0.2 0.2 {}
C {devices/ipin.sym} 100 700 0 0 {name=p13 lab=steer0}
C {devices/ipin.sym} 100 740 0 0 {name=p14 lab=steer1}
C {devices/ipin.sym} 100 780 0 0 {name=p15 lab=steer2}
C {devices/ipin.sym} 100 820 0 0 {name=p16 lab=steer3}
C {devices/ipin.sym} 100 860 0 0 {name=p17 lab=steer4}
C {devices/ipin.sym} 100 900 0 0 {name=p18 lab=steer5}
C {devices/ipin.sym} 100 940 0 0 {name=p19 lab=steer6}
C {devices/ipin.sym} 100 980 0 0 {name=p20 lab=steer7}
C {devices/ipin.sym} 100 1020 0 0 {name=p21 lab=steer_n0}
C {devices/ipin.sym} 100 1060 0 0 {name=p22 lab=steer_n1}
C {devices/ipin.sym} 100 1100 0 0 {name=p23 lab=steer_n2}
C {devices/ipin.sym} 100 1140 0 0 {name=p24 lab=steer_n3}
C {devices/ipin.sym} 100 1180 0 0 {name=p25 lab=steer_n4}
C {devices/ipin.sym} 100 1220 0 0 {name=p26 lab=steer_n5}
C {devices/ipin.sym} 100 1260 0 0 {name=p27 lab=steer_n6}
C {devices/ipin.sym} 100 1300 0 0 {name=p28 lab=steer_n7}
C {devices/ipin.sym} 100 1340 0 0 {name=p29 lab=band}
C {sg13g2_pr/rppd.sym} 4000 700 0 0 {name=Rmid1
w=0.5e-6
l=5e-6
model=rppd
body=vss_hb
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 4000 670 0 1 {name=l960 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 4000 730 0 1 {name=l961 sig_type=std_logic lab=mid_hold}
C {sg13g2_pr/rppd.sym} 4000 820 0 0 {name=Rmid2
w=0.5e-6
l=185e-6
model=rppd
body=vss_hb
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 4000 790 0 1 {name=l962 sig_type=std_logic lab=mid_hold}
C {devices/lab_pin.sym} 4000 850 0 1 {name=l963 sig_type=std_logic lab=vss_hb}
T {98 kohm in all holds mid a Vbe below
the on level while the band is off.
Without it Q4 and the array carry no
current and leakage lifts mid to
within tens of mV of vcc, all across
the off Q4. 8 uA in either mode.
Rmid1, 2.8 kohm, is drawn at mid, so
that Rmid2's 9 fF sits behind it} 4060 640 0 0 0.2 0.2 {}
