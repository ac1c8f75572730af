* =============================================================================
* cell_lna_split.sp  Off-output isolation of the split pair at 39 GHz
* =============================================================================
.include spice/coils.spice
.include benches/harness.inc

* ---- supply, low band on, 5 mA drawn from split ----
* vcc is held to vss_in, which the primaries' decoupling does in the circuit.
vsupply   vcc     vss_in  dc {vdd}
ven_lb    en_lb   vss_in  dc {vdd}
ven_hb    en_hb   vss_in  dc 0
isplit    split   vss_in  dc 5m ac 1

* ---- interstage primaries to vcc, as in the circuit ----
vsense_lb out_lb  load_lb dc 0
vsense_hb out_hb  load_hb dc 0
xprim_lb  vcc     load_lb coil l=380p fc=28g
xprim_hb  vcc     load_hb coil l=400p fc=39g

xground vss_in open_lb open_hb vss die_ground
xdut split out_lb out_hb en_lb en_hb vss_in vss lna_split

.control
ac lin 1 39e9 39e9
let isolation_db = db(i(vsense_hb) / i(vsense_lb))
print isolation_db
.endc
.end
