* codes.sp  Supply current and off-device voltages in the four band codes
.include spice/erraband.spice
.include benches/harness.inc

* ---- codes 00, 11, 10, 01, 25 ns each, after a 5 ns ramp ----
* Each code's window is its last 3 ns, past the 20 ns settling budget.
vsupply supply   0 pwl(0 0 5n {vdd})
vlb     lb_drive 0 pwl(0 0 30n 0 30.1n {vdd} 80n {vdd} 80.1n 0)
vhb     hb_drive 0 pwl(0 0 30n 0 30.1n {vdd} 55n {vdd} 55.1n 0 80n 0 80.1n {vdd})
rsource  rfin vss_in 50
rload_lb rfout_lb vss_lb 50
rload_hb rfout_hb vss_hb 50

xfixture rfin rfout_lb rfout_hb lb_drive hb_drive supply vss_in vss_lb vss_hb erraband_fixture

* rshunt gives the off stack's inner nodes a path at rest. Without it the
* operating point of code 11 at full supply does not converge.
.option method=gear reltol=1e-4 rshunt=1e12
.control
save i(vsupply) v(supply) v(xfixture.vcc)
+ v(xfixture.xdut.split) v(xfixture.xdut.emit1) v(xfixture.xdut.pri_lb) v(xfixture.xdut.pri_hb)
+ v(xfixture.xdut.emit4_lb) v(xfixture.xdut.coll_lb) v(xfixture.xdut.xcas_lb.mid)
+ v(xfixture.xdut.emit4_hb) v(xfixture.xdut.coll_hb) v(xfixture.xdut.xcas_hb.mid)
tran 5p 105n 0 5p
set wr_singlescale
set wr_vecnames
let supply_ma = -1000 * i(vsupply)
let vcc = v(xfixture.vcc)
let source = v(supply)
wrdata codes.txt supply_ma vcc source

* ---- off-device voltages from an operating point in each code ----
* An off Q4 under a biased Q5 charges its collector node by leakage, far slower
* than the transient above, so its voltage is read at rest.
* The sources get dc values only now, since a dc value would also set the
* transient's starting point. The reset drops the transient's last state,
* from which the operating points do not converge.
let high = v(supply)[length(v(supply)) - 1]
set high = "$&high"
reset
alter vsupply dc = $high
alter vlb dc = $high
alter vhb dc = $high
op
wrdata op_11.txt v(xfixture.xdut.split) v(xfixture.xdut.emit1) v(xfixture.xdut.pri_lb)
+ v(xfixture.xdut.pri_hb) v(xfixture.xdut.emit4_lb) v(xfixture.xdut.coll_lb)
+ v(xfixture.xdut.xcas_lb.mid) v(xfixture.xdut.emit4_hb) v(xfixture.xdut.coll_hb)
+ v(xfixture.xdut.xcas_hb.mid) i(vsupply)
alter vhb dc = 0
op
wrdata op_10.txt v(xfixture.xdut.split) v(xfixture.xdut.emit1) v(xfixture.xdut.pri_lb)
+ v(xfixture.xdut.pri_hb) v(xfixture.xdut.emit4_lb) v(xfixture.xdut.coll_lb)
+ v(xfixture.xdut.xcas_lb.mid) v(xfixture.xdut.emit4_hb) v(xfixture.xdut.coll_hb)
+ v(xfixture.xdut.xcas_hb.mid) i(vsupply)
alter vlb dc = 0
op
wrdata op_00.txt v(xfixture.xdut.split) v(xfixture.xdut.emit1) v(xfixture.xdut.pri_lb)
+ v(xfixture.xdut.pri_hb) v(xfixture.xdut.emit4_lb) v(xfixture.xdut.coll_lb)
+ v(xfixture.xdut.xcas_lb.mid) v(xfixture.xdut.emit4_hb) v(xfixture.xdut.coll_hb)
+ v(xfixture.xdut.xcas_hb.mid) i(vsupply)
alter vhb dc = $high
op
wrdata op_01.txt v(xfixture.xdut.split) v(xfixture.xdut.emit1) v(xfixture.xdut.pri_lb)
+ v(xfixture.xdut.pri_hb) v(xfixture.xdut.emit4_lb) v(xfixture.xdut.coll_lb)
+ v(xfixture.xdut.xcas_lb.mid) v(xfixture.xdut.emit4_hb) v(xfixture.xdut.coll_hb)
+ v(xfixture.xdut.xcas_hb.mid) i(vsupply)
.endc
.end
