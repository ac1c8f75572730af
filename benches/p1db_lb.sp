* p1db_lb.sp  Input P1dB at 28 GHz, stepped input amplitude
.include spice/erraband.spice
.include benches/harness.inc

* ---- low-band mode, steady supply ----
vsupply supply   0 dc {vdd}
vlb     lb_drive 0 dc {vdd}
vhb     hb_drive 0 dc 0

* ---- open-circuit amplitude: -40 to 0 dBm available in 2 dB steps of 1.5 ns ----
vamplitude amplitude 0 pwl(0 0 0.9n 0 1.0n 0.0063246 2.4n 0.0063246 2.5n 0.0079621 3.9n 0.0079621 4.0n 0.010024
+ 5.4n 0.010024 5.5n 0.012619 6.9n 0.012619 7.0n 0.015887 8.4n 0.015887 8.5n 0.02
+ 9.9n 0.02 10.0n 0.025179 11.4n 0.025179 11.5n 0.031698 12.9n 0.031698 13.0n 0.039905
+ 14.4n 0.039905 14.5n 0.050238 15.9n 0.050238 16.0n 0.063246 17.4n 0.063246 17.5n 0.079621
+ 18.9n 0.079621 19.0n 0.10024 20.4n 0.10024 20.5n 0.12619 21.9n 0.12619 22.0n 0.15887
+ 23.4n 0.15887 23.5n 0.2 24.9n 0.2 25.0n 0.25179 26.4n 0.25179 26.5n 0.31698
+ 27.9n 0.31698 28.0n 0.39905 29.4n 0.39905 29.5n 0.50238 30.9n 0.50238 31.0n 0.63246)
bsource  source 0 v = v(amplitude) * sin(2 * 3.14159265358979 * 28e9 * time)
rsource  source rfin 50
rload_lb rfout_lb 0 50
rload_hb rfout_hb 0 50

xfixture rfin rfout_lb rfout_hb lb_drive hb_drive supply erraband_fixture

.option method=gear reltol=1e-4
.control
save v(rfout_lb)
tran 1p 32.5n 0 1p
set wr_singlescale
set wr_vecnames
let out = v(rfout_lb)
wrdata p1db_lb.txt out
.endc
.end
