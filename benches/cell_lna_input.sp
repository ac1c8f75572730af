* =============================================================================
* cell_lna_input.sp  Current gain of Q1 in the drawn cell at 28 GHz
* =============================================================================
.include benches/harness.inc

* ---- bias: 5 mA drawn from the emitter, base held through a choke ----
vsupply vcc   0      dc {vdd}
vsense  vcc   split  dc 0
vbias   bias  vss_in dc 0.9
lchoke  bias  base   1u
iemit   emit  vss_in dc 5m
cemit   emit  vss_in 1u

* ---- drive into the base, collector shorted through vsense ----
idrive  vss_in base  dc 0 ac 1

* ---- source and ladder pins at rest ----
rsource rfin  vss_in 50
rl1a    l1a   vss_in 50
rc1n    c1n   vss_in 50
rvb1    vb1   vss_in 50

xground vss_in open_lb open_hb vss die_ground
xdut rfin l1a c1n base vb1 emit split vss_in vss lna_input

.control
ac lin 1 28e9 28e9
let h21 = mag(i(vsense))
print h21
.endc
.end
