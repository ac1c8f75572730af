* cell_band_switch.sp  Drop of the high enable output, low-band mode
.include benches/harness.inc

* ---- supply and band pins, low-band mode ----
vcc      vcc     0 dc {vdd}
vband_lb band_lb 0 dc {vdd}
vband_hb band_hb 0 dc 0

* ---- loads: split base current on en_lb, bias gates on the dis pins ----
iload  en_lb  0 dc 50u
cen_hb en_hb  0 100f
cq1    dis_q1 0 50f
clb    dis_lb 0 50f
chb    dis_hb 0 50f

xground open_in open_lb open_hb vss die_ground
xdut band_lb band_hb en_lb en_hb dis_q1 dis_lb dis_hb vcc vss band_switch

.control
op
let drop = 1000 * (v(vcc) - v(en_lb))
echo "drop_mv = $&drop"
.endc
.end
