* p1db_lb.sp  Input P1dB at 28 GHz, stepped input amplitude
.include spice/erraband.spice
.include benches/harness.inc

* ---- low-band mode, steady supply ----
vsupply supply   0 dc {vdd}
vlb     lb_drive 0 dc {vdd}
vhb     hb_drive 0 dc 0

* ---- available power, -60 to -10 dBm ----
.include benches/p1db_steps.inc
bsource  source vss_in v = sqrt(0.4 * pow(10, v(level) / 10)) * sin(2 * 3.14159265358979 * 28e9 * time)
rsource  source rfin 50
rload_lb rfout_lb vss_lb 50
rload_hb rfout_hb vss_hb 50

xfixture rfin rfout_lb rfout_hb lb_drive hb_drive 0 0 0 0 supply vss_in vss_lb vss_hb erraband_fixture

.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(rfout_lb) v(vss_lb)
tran 1p 11n 0 1p
set wr_singlescale
set wr_vecnames
let out = v(rfout_lb) - v(vss_lb)
wrdata p1db_lb.txt out
.endc
.end
