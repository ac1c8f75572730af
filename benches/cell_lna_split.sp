* =============================================================================
* cell_lna_split.sp  Off-output isolation of the split pair at 39 GHz
* =============================================================================
.include spice/coils.spice

* ---- supply, low band on, 5 mA drawn from split ----
vsupply   vcc     0       dc {vdd}
ven_lb    en_lb   0       dc {vdd}
ven_hb    en_hb   0       dc 0
isplit    split   0       dc 5m ac 1

* ---- interstage primaries to vcc, as in the circuit ----
vsense_lb out_lb  load_lb dc 0
vsense_hb out_hb  load_hb dc 0
xprim_lb  vcc     load_lb coil l=380p fc=28g
xprim_hb  vcc     load_hb coil l=400p fc=39g

xdut split out_lb out_hb en_lb en_hb 0 lna_split

.control
ac lin 1 39e9 39e9
let isolation_db = db(i(vsense_hb) / i(vsense_lb))
print isolation_db
.endc
.end
