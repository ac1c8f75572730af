* =============================================================================
* cell_cascode_hb.sp  State-8 gain step of the high-band cascode at 39 GHz
* =============================================================================
.include spice/coils.spice
.include benches/harness.inc

* ---- supply and band, high band on ----
vsupply supply 0      dc {vdd}
lline   supply line   0.5n
rline   line   vcc    0.2
vbias   bias   0      dc 0.9
rbias   bias   vb4    1k

* ---- Q4's current, forced at its emitter ----
iemit   emit   vss_hb dc 6.4m ac 1

* ---- interstage coils, output coil and load ----
xnet    vcc_in pri sec vb4 coupled_coils lp=400p ls=330p k=-0.3 fc=39g
xlo     vcc_hb coll coil l=65p fc=39g
vsense  rfout  load   dc 0
rload   load   0      50

* ---- steering lines, state 0 ----
vs0  steer0   0 dc 0
vs1  steer1   0 dc 0
vs2  steer2   0 dc 0
vs3  steer3   0 dc 0
vs4  steer4   0 dc 0
vs5  steer5   0 dc 0
vs6  steer6   0 dc 0
vs7  steer7   0 dc 0
vsn0 steer_n0 0 dc {vdd}
vsn1 steer_n1 0 dc {vdd}
vsn2 steer_n2 0 dc {vdd}
vsn3 steer_n3 0 dc {vdd}
vsn4 steer_n4 0 dc {vdd}
vsn5 steer_n5 0 dc {vdd}
vsn6 steer_n6 0 dc {vdd}
vsn7 steer_n7 0 dc {vdd}

xground vss_in open_lb vss_hb vss die_ground
xdut pri sec vb4 emit coll rfout vcc vss_hb vss_in vss vcc_in vcc_hb steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7 steer_n0 steer_n1 steer_n2 steer_n3 steer_n4 steer_n5 steer_n6 steer_n7 vcc cascode_hb

.control
let high = @vsupply[dc]
ac lin 1 39e9 39e9

* ---- state 8: every group on the dump side ----
foreach line 0 1 2 3 4 5 6 7
  alter vs$line  dc = $&high
  alter vsn$line dc = 0
end
ac lin 1 39e9 39e9

let step8_db = db(ac2.vsense#branch / ac1.vsense#branch)
print step8_db
.endc
.end
