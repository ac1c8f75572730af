* =============================================================================
* cell_cascode_lb.sp  State-8 gain step of the low-band cascode at 28 GHz
* =============================================================================
.include spice/coils.spice
.include benches/harness.inc

* ---- one cascode per state, each with its own supply and die ground ----
* Q4 carries its 4 mA from a current source at emit, which also carries the
* 1 A AC drive, so the output current reads as the cascode's current gain.
* The base sits on the secondary coil from a held vb4, as in the circuit.
.subckt state_bench out steer=0
vsupply vcc     0      dc {vdd}
vband   band    0      dc {vdd}
vvb4    vb4     0      dc 0.9
vsteer  steer_h 0      dc {steer}
vsteern steer_l 0      dc {vdd - steer}
iemit   emit    vss_lb dc 4m ac 1
xprim   vcc_in  pri    coil l=380p fc=28g
xsec    sec     vb4    coil l=380p fc=28g
xlo     vcc_lb  coll   coil l=133p fc=28g
vsense  rfout   out_n  dc 0
rload   out_n   0      50
rout    out     0      1
fout    0       out    vsense 1
xground vss_in vss_lb open_hb vss die_ground
xdut pri sec vb4 emit coll rfout vcc vss_lb vss_in vss vcc_in vcc_lb
+ steer_h steer_h steer_h steer_h steer_h steer_h steer_h steer_h
+ steer_l steer_l steer_l steer_l steer_l steer_l steer_l steer_l band cascode_lb
.ends state_bench

xstate0 out0 state_bench steer=0
xstate8 out8 state_bench steer={vdd}

.control
ac lin 1 28e9 28e9
let step8 = db(v(out8) / v(out0))
echo "step8_db = $&step8"
.endc
.end
