* =============================================================================
* cell_lna_input.sp  Current gain of Q1 in the drawn cell at 28 GHz
* =============================================================================

* ---- bias: 5 mA drawn from the emitter, base held through a choke ----
vsupply vcc   0     dc {vdd}
vsense  vcc   split dc 0
vbias   bias  0     dc 0.9
lchoke  bias  base  1u
iemit   emit  0     dc 5m
cemit   emit  0     1u

* ---- drive into the base, collector shorted through vsense ----
idrive  0     base  dc 0 ac 1

* ---- source and ladder pins at rest ----
rsource rfin  0     50
rl1a    l1a   0     50
rc1n    c1n   0     50
rvb1    vb1   0     50

xdut rfin l1a c1n base vb1 emit split 0 lna_input

.control
ac lin 1 28e9 28e9
let h21 = mag(i(vsense))
print h21
.endc
.end
