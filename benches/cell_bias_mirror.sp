* cell_bias_mirror.sp  iref pin voltage of the drawn bias cell
.include benches/harness.inc

* ---- supply, reference and enables ----
vcc    vcc    0 dc {vdd}
vref   refsup 0 dc {vdd}
xref   iref refsup iref_mirror
vdis   dis    0 dc 0

* ---- cell with every replica on ----
xground open_in open_lb open_hb vss die_ground
xdut iref vb1 vb4_lb vb4_hb dis dis dis vcc vss bias_mirror

* ---- base loads, about 30 uA each ----
rload1  vb1    0 30k
rloadl  vb4_lb 0 30k
rloadh  vb4_hb 0 30k

.control
op
let iref_v = v(iref)
print iref_v
.endc
.end
