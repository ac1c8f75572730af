* codes.sp  Supply current and off-device voltages in the four band codes
.include spice/erraband.spice
.include benches/harness.inc

* ---- codes 00, 11, 10, 01, 25 ns each, after a 5 ns ramp ----
* Each code's window is its last 3 ns, past the 20 ns settling budget.
vsupply supply   0 pwl(0 0 5n {vdd})
vlb     lb_drive 0 pwl(0 0 30n 0 30.1n {vdd} 80n {vdd} 80.1n 0)
vhb     hb_drive 0 pwl(0 0 30n 0 30.1n {vdd} 55n {vdd} 55.1n 0 80n 0 80.1n {vdd})
rsource  rfin 0 50
rload_lb rfout_lb 0 50
rload_hb rfout_hb 0 50

xfixture rfin rfout_lb rfout_hb lb_drive hb_drive supply erraband_fixture

.option method=gear reltol=1e-4
.control
save i(vsupply) v(xfixture.vcc)
+ v(xfixture.xdut.split) v(xfixture.xdut.emit1) v(xfixture.xdut.pri_lb) v(xfixture.xdut.pri_hb)
+ v(xfixture.xdut.emit4_lb) v(xfixture.xdut.coll_lb) v(xfixture.xdut.xcas_lb.mid)
+ v(xfixture.xdut.emit4_hb) v(xfixture.xdut.coll_hb) v(xfixture.xdut.xcas_hb.mid)
tran 5p 105n 0 5p
set wr_singlescale
set wr_vecnames
let supply_ma = -1000 * i(vsupply)
let vcc = v(xfixture.vcc)
let vce_q1 = v(xfixture.xdut.split) - v(xfixture.xdut.emit1)
let vce_q2 = v(xfixture.xdut.pri_lb) - v(xfixture.xdut.split)
let vce_q3 = v(xfixture.xdut.pri_hb) - v(xfixture.xdut.split)
let vce_q4_lb = v(xfixture.xdut.xcas_lb.mid) - v(xfixture.xdut.emit4_lb)
let vce_q5_lb = v(xfixture.xdut.coll_lb) - v(xfixture.xdut.xcas_lb.mid)
let vce_q4_hb = v(xfixture.xdut.xcas_hb.mid) - v(xfixture.xdut.emit4_hb)
let vce_q5_hb = v(xfixture.xdut.coll_hb) - v(xfixture.xdut.xcas_hb.mid)
wrdata codes.txt supply_ma vcc vce_q1 vce_q2 vce_q3 vce_q4_lb vce_q5_lb vce_q4_hb vce_q5_hb
.endc
.end
