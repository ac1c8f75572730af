* gain_change_hb.sp  Output envelope through a gain change, high band
.include spice/erraband.spice
.include benches/harness.inc

* ---- state 8 from the operating point, state 0 at 1.5 ns, 8 again at 11.5 ns ----
* The run starts in state 8 to take the settled amplitude of that state from the
* operating point, thermal state included. The change into state 8 has a tail of
* about 11 ns, and a reference read later in the transient would still move with
* it. Only gain3 moves between the two states, and the edges take 100 ps.
vsupply  supply   0 dc {vdd}
vlb      lb_drive 0 dc 0
vhb      hb_drive 0 dc {vdd}
vg3      g3_drive 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0 11.5n 0 11.6n {vdd})

* ---- tone at -40 dBm available, band centre ----
vtone    source vss_in sin(0 6.325m 39g 0 0)
rsource  source rfin 50
rload_lb rfout_lb vss_lb 50
rload_hb rfout_hb vss_hb 50

xfixture rfin rfout_lb rfout_hb lb_drive hb_drive 0 0 0 g3_drive supply vss_in vss_lb vss_hb
+ erraband_fixture

.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(rfout_hb) v(vss_hb)
tran 1p 32.5n 0 1p
set wr_singlescale
set wr_vecnames
let out = v(rfout_hb) - v(vss_hb)
wrdata gain_change_hb.txt out
.endc
.end
