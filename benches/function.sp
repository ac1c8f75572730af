* function.sp  Power-up, low-band tone, band change, high-band tone
.include spice/erraband.spice
.include benches/harness.inc

* ---- supply ramp and band pins ----
* vcc rises in 5 ns and band_lb follows it. The bias settles with a tail of
* about 10 ns (HBT self-heating in part), and the high-band output current
* with one of about 12 ns after the band change. The band change at 65 ns and
* the end at 116 ns leave each window within 0.3 % of its operating point.
vsupply supply   0 pwl(0 0 5n {vdd})
vlb     lb_drive 0 pwl(0 0 5n {vdd} 65n {vdd} 65.1n 0)
vhb     hb_drive 0 pwl(0 0 65n 0 65.1n {vdd})

* ---- tones at -40 dBm available: 28 GHz to 65 ns, then 39 GHz ----
* 65 ns holds whole cycles of both tones, so the delayed copy cancels the
* 28 GHz tone exactly and the 39 GHz tone starts at a zero crossing.
vtone28  tone28 vss_in sin(0 6.325m 28g 0 0)
vcancel  tone_x tone28 sin(0 -6.325m 28g 65n 0)
vtone39  source tone_x sin(0 6.325m 39g 65n 0)
rsource  source rfin 50
rload_lb rfout_lb vss_lb 50
rload_hb rfout_hb vss_hb 50

xfixture rfin rfout_lb rfout_hb lb_drive hb_drive 0 0 0 0 supply vss_in vss_lb vss_hb erraband_fixture

.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(rfout_lb) v(rfout_hb) v(vss_lb) v(vss_hb) i(vsupply) v(supply) v(xfixture.iref) v(xfixture.vcc)
+ i(l.xfixture.xdut.xlo_lb.l1) i(l.xfixture.xdut.xlo_hb.l1)
+ i(l.xfixture.xdut.xle1.l1) i(l.xfixture.xdut.xlsh.l1)
+ v(xfixture.xdut.split) v(xfixture.xdut.emit1) v(xfixture.xdut.pri_lb) v(xfixture.xdut.pri_hb)
+ v(xfixture.xdut.emit4_lb) v(xfixture.xdut.coll_lb) v(xfixture.xdut.xcas_lb.mid)
+ v(xfixture.xdut.emit4_hb) v(xfixture.xdut.coll_hb) v(xfixture.xdut.xcas_hb.mid)
+ v(xfixture.xdut.vb1) v(xfixture.xdut.vb4_lb) v(xfixture.xdut.vb4_hb) v(xfixture.xdut.xbias.pgate)
tran 1p 116n 0 1p
set wr_singlescale
set wr_vecnames
let supply_ma = -1000 * i(vsupply)
let vcc = v(xfixture.vcc)
let iref_v = v(xfixture.iref)
let ic_q1_ma = 1000 * (i(l.xfixture.xdut.xle1.l1) - i(l.xfixture.xdut.xlsh.l1))
let ilo_lb = 1000 * i(l.xfixture.xdut.xlo_lb.l1)
let ilo_hb = 1000 * i(l.xfixture.xdut.xlo_hb.l1)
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
wrdata function.txt out_lb out_hb supply_ma vcc iref_v ic_q1_ma ilo_lb ilo_hb vce_q1 vce_q2 vce_q3
+ vce_q4_lb vce_q5_lb vce_q4_hb vce_q5_hb vb1 vb4_lb vb4_hb pgate

* ---- settled currents of each mode ----
* The operating points hold the thermal state at rest, which the transient
* only approaches. The supply and the band pins get dc values only now, since
* a dc value would also set the transient's starting point, and the reset
* drops the transient's last state, from which an operating point need not
* converge.
let high = v(supply)[length(v(supply)) - 1]
set high = "$&high"
reset
setplot const
let level = $high
alter vsupply dc = $&level
compose lb values 1 0
compose hb values 0 1
let index = 0
foreach band lb hb
  let lb_level = level * lb[index]
  let hb_level = level * hb[index]
  alter vlb dc = $&lb_level
  alter vhb dc = $&hb_level
  op
  let supply_ma = -1000 * i(vsupply)
  let ic_q1_ma = 1000 * (i(l.xfixture.xdut.xle1.l1) - i(l.xfixture.xdut.xlsh.l1))
  let ilo_lb = 1000 * i(l.xfixture.xdut.xlo_lb.l1)
  let ilo_hb = 1000 * i(l.xfixture.xdut.xlo_hb.l1)
  wrdata op_{$band}.txt supply_ma ic_q1_ma ilo_lb ilo_hb
  setplot const
  let index = index + 1
end
.endc
.end
