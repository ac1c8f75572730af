* pad6db.cir  matched 6 dB resistive pad for the reader tests
* Resistors of a 50 ohm tee pad with 6.0206 dB loss. Port sources are silent,
* so .noise sees the pad alone; run at 290 K.
v1 in  0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 0 portnum 2 z0 50
r1 in  mid 16.6667
r2 mid 0   66.6667
r3 mid out 16.6667
.control
set temp = 16.85
sp lin 317 1e9 80e9
let Rbase = 50
wrs2p pad6db.s2p
noise v(out) v1 lin 317 1e9 80e9
setplot noise1
wrdata pad6db_noise.txt inoise_spectrum
* each resistor's share at 28 GHz
noise v(out) v1 lin 1 28e9 28e9 1
set wr_singlescale
set wr_vecnames
wrdata pad6db_budget.txt all
.endc
.end
