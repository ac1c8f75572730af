* function.sp  Power-up, low-band tone, band change, high-band tone
.include spice/erraband.spice
.include benches/harness.inc

* ---- supply ramp and band pins ----
* vcc rises in 5 ns and band_lb follows it. The band change at 33 ns and each
* window open 2 ns after the 20 ns settling budget.
vsupply supply   0 pwl(0 0 5n {vdd})
vlb     lb_drive 0 pwl(0 0 5n {vdd} 33n {vdd} 33.1n 0)
vhb     hb_drive 0 pwl(0 0 33n 0 33.1n {vdd})

* ---- tones at -40 dBm available: 28 GHz to 33 ns, then 39 GHz ----
* 33 ns holds whole cycles of both tones, so the delayed copy cancels the
* 28 GHz tone exactly and the 39 GHz tone starts at a zero crossing.
vtone28  tone28 vss_in sin(0 6.325m 28g 0 0)
vcancel  tone_x tone28 sin(0 -6.325m 28g 33n 0)
vtone39  source tone_x sin(0 6.325m 39g 33n 0)
rsource  source rfin 50
rload_lb rfout_lb vss_lb 50
rload_hb rfout_hb vss_hb 50

xfixture rfin rfout_lb rfout_hb lb_drive hb_drive 0 0 0 0 supply vss_in vss_lb vss_hb erraband_fixture

.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(rfout_lb) v(rfout_hb) v(vss_lb) v(vss_hb) i(vsupply) v(xfixture.iref) v(xfixture.vcc)
+ i(l.xfixture.xdut.xle1.l1) i(l.xfixture.xdut.xlsh.l1)
+ v(xfixture.xdut.split) v(xfixture.xdut.emit1) v(xfixture.xdut.pri_lb) v(xfixture.xdut.pri_hb)
+ v(xfixture.xdut.emit4_lb) v(xfixture.xdut.coll_lb) v(xfixture.xdut.xcas_lb.mid)
+ v(xfixture.xdut.emit4_hb) v(xfixture.xdut.coll_hb) v(xfixture.xdut.xcas_hb.mid)
+ v(xfixture.xdut.vb1) v(xfixture.xdut.vb4_lb) v(xfixture.xdut.vb4_hb) v(xfixture.xdut.xbias.pgate)
tran 1p 61n 0 1p
set wr_singlescale
set wr_vecnames
let supply_ma = -1000 * i(vsupply)
let vcc = v(xfixture.vcc)
let iref_v = v(xfixture.iref)
let ic_q1_ma = 1000 * (i(l.xfixture.xdut.xle1.l1) - i(l.xfixture.xdut.xlsh.l1))
let vce_q1 = v(xfixture.xdut.split) - v(xfixture.xdut.emit1)
let vce_q2 = v(xfixture.xdut.pri_lb) - v(xfixture.xdut.split)
let vce_q3 = v(xfixture.xdut.pri_hb) - v(xfixture.xdut.split)
let vce_q4_lb = v(xfixture.xdut.xcas_lb.mid) - v(xfixture.xdut.emit4_lb)
let vce_q5_lb = v(xfixture.xdut.coll_lb) - v(xfixture.xdut.xcas_lb.mid)
let vce_q4_hb = v(xfixture.xdut.xcas_hb.mid) - v(xfixture.xdut.emit4_hb)
let vce_q5_hb = v(xfixture.xdut.coll_hb) - v(xfixture.xdut.xcas_hb.mid)
let vb1 = v(xfixture.xdut.vb1)
let vb4_lb = v(xfixture.xdut.vb4_lb)
let vb4_hb = v(xfixture.xdut.vb4_hb)
let pgate = v(xfixture.xdut.xbias.pgate)
let out_lb = v(rfout_lb) - v(vss_lb)
let out_hb = v(rfout_hb) - v(vss_hb)
wrdata function.txt out_lb out_hb supply_ma vcc iref_v ic_q1_ma vce_q1 vce_q2 vce_q3
+ vce_q4_lb vce_q5_lb vce_q4_hb vce_q5_hb vb1 vb4_lb vb4_hb pgate
.endc
.end
