* sp_lb.sp  S-parameters and noise figure, low-band mode
.include spice/erraband.spice
.include benches/harness.inc

vsupply supply   0 dc {vdd}
vlb     lb_drive 0 dc {vdd}
vhb     hb_drive 0 dc 0
v1      rfin     vss_in dc 0 ac 1 portnum 1 z0 50
v2      rfout_lb vss_lb dc 0 ac 0 portnum 2 z0 50
rterm   rfout_hb vss_hb 50 noisy=0
xfixture rfin rfout_lb rfout_hb lb_drive hb_drive 0 0 0 0 supply vss_in vss_lb vss_hb erraband_fixture

* rshunt, 1 TOhm on every node, steadies the operating point at the slow
* corner with the steering arrays in place. The codes bench, which reads the
* off devices, sets none.
.option sparse rshunt=1e12
.control
sp lin 317 1e9 80e9
let Rbase = 50
wrs2p sp_lb.s2p
noise v(rfout_lb, vss_lb) v1 lin 121 20e9 50e9
setplot noise1
wrdata noise_lb.txt inoise_spectrum
.endc
.end
