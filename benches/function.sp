* function.sp  Power-up, low-band tone, band change, high-band tone
.include spice/erraband.spice
.include benches/harness.inc

* ---- supply ramp and band pins ----
vsupply supply   0 pwl(0 0 1n {vdd})
vlb     lb_drive 0 pwl(0 0 1.5n 0 1.6n {vdd} 16n {vdd} 16.1n 0)
vhb     hb_drive 0 pwl(0 0 16n 0 16.1n {vdd})

* ---- tones at -40 dBm available: 28 GHz to 16 ns, then 39 GHz ----
* 16 ns holds whole cycles of both tones, so the delayed copy cancels the
* 28 GHz tone exactly and the 39 GHz tone starts at a zero crossing.
vtone28  tone28 0      sin(0 6.325m 28g 0 0)
vcancel  tone_x tone28 sin(0 -6.325m 28g 16n 0)
vtone39  source tone_x sin(0 6.325m 39g 16n 0)
rsource  source rfin 50
rload_lb rfout_lb 0 50
rload_hb rfout_hb 0 50

xfixture rfin rfout_lb rfout_hb lb_drive hb_drive supply erraband_fixture

.option method=gear reltol=1e-4
.control
save v(rfout_lb) v(rfout_hb) i(vsupply) v(xfixture.iref) v(xfixture.vcc)
+ i(l.xfixture.xdut.xle1.l1) i(l.xfixture.xdut.xlsh.l1)
+ v(xfixture.xdut.split) v(xfixture.xdut.emit1) v(xfixture.xdut.pri_lb) v(xfixture.xdut.pri_hb)
+ v(xfixture.xdut.emit4_lb) v(xfixture.xdut.coll_lb) v(xfixture.xdut.xcas_lb.mid)
+ v(xfixture.xdut.emit4_hb) v(xfixture.xdut.coll_hb) v(xfixture.xdut.xcas_hb.mid)
tran 1p 30n 0 1p
set wr_singlescale
set wr_vecnames
let supply_ma = -1000 * i(vsupply)
let iref_v = v(xfixture.iref)
let ic_q1_ma = 1000 * (i(l.xfixture.xdut.xle1.l1) - i(l.xfixture.xdut.xlsh.l1))
let vce_q1 = v(xfixture.xdut.split) - v(xfixture.xdut.emit1)
let vce_q2 = v(xfixture.xdut.pri_lb) - v(xfixture.xdut.split)
let vce_q3 = v(xfixture.xdut.pri_hb) - v(xfixture.xdut.split)
let vce_q4_lb = v(xfixture.xdut.xcas_lb.mid) - v(xfixture.xdut.emit4_lb)
let vce_q5_lb = v(xfixture.xdut.coll_lb) - v(xfixture.xdut.xcas_lb.mid)
let vce_q4_hb = v(xfixture.xdut.xcas_hb.mid) - v(xfixture.xdut.emit4_hb)
let vce_q5_hb = v(xfixture.xdut.coll_hb) - v(xfixture.xdut.xcas_hb.mid)
let out_lb = v(rfout_lb)
let out_hb = v(rfout_hb)
wrdata function.txt out_lb out_hb supply_ma iref_v ic_q1_ma vce_q1 vce_q2 vce_q3
+ vce_q4_lb vce_q5_lb vce_q4_hb vce_q5_hb
.endc
.end
