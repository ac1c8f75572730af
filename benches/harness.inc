* =============================================================================
* harness.inc  Bench fixture around the LNA
* =============================================================================

* ---- reference current ----
* An ideal 100 uA sink mirrored by kit PMOS on a source of its own, so the
* pin's compliance is tested and the current is not counted as the IP's.
.subckt iref_mirror iref source
xdiode gate gate source source sg13_lv_pmos w=8e-6 l=1e-6 ng=2 m=1
xout   iref gate source source sg13_lv_pmos w=8e-6 l=1e-6 ng=2 m=1
iideal gate 0 dc 100u
.ends iref_mirror

* ---- LNA with supply line, band-pin resistors and reference ----
.subckt erraband_fixture rfin rfout_lb rfout_hb lb_drive hb_drive supply
l1   supply line 0.5n
r1   line   vcc  0.2
rlb  lb_drive band_lb 200
rhb  hb_drive band_hb 200
vref refsupply 0 dc {vdd}
xref iref refsupply iref_mirror
xdut rfin rfout_lb rfout_hb band_lb band_hb iref vcc 0 erraband
.ends erraband_fixture
