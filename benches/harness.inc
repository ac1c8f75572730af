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

* ---- die ground ----
* Each ground pin reaches the die node through its own bump, and the die node
* reaches the bench's reference through 10 pH. A bench that leaves a pin
* unused gives it a node of its own.
.subckt ground_bump pin die
l1 pin mid 10p
r1 mid die 0.05
.ends ground_bump

.subckt die_ground vss_in vss_lb vss_hb vss
xbump_in vss_in die ground_bump
xbump_lb vss_lb die ground_bump
xbump_hb vss_hb die ground_bump
xbump    vss    die ground_bump
ldie die 0 10p
.ends die_ground

* ---- LNA with supply line, control-pin resistors, reference and die ground ----
* The RF ports are referred to their stages' pins outside, and the supplies
* to node 0. The header and the xdut line stay on one line each, since the
* model's decks read them.
.subckt erraband_fixture rfin rfout_lb rfout_hb lb_drive hb_drive g0_drive g1_drive g2_drive g3_drive supply vss_in vss_lb vss_hb
l1   supply line 0.5n
r1   line   vcc  0.2
rlb  lb_drive band_lb 200
rhb  hb_drive band_hb 200
rg0  g0_drive gain0   200
rg1  g1_drive gain1   200
rg2  g2_drive gain2   200
rg3  g3_drive gain3   200
vref refsupply 0 dc {vdd}
xref iref refsupply iref_mirror
xground vss_in vss_lb vss_hb vss die_ground
xdut rfin rfout_lb rfout_hb band_lb band_hb gain0 gain1 gain2 gain3 iref vcc vss_in vss_lb vss_hb vss erraband
.ends erraband_fixture
