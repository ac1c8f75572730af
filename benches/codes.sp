* codes.sp  Supply current and device voltages in every band code at states 0 and 8
.include spice/erraband.spice
.include benches/harness.inc

* ---- codes 00, 11, 10, 01 at state 0, then 01, 10, 11, 00 at state 8 ----
* 25 ns each after a 5 ns ramp, with each window in the last 3 ns, past the
* 20 ns settling budget. The step to state 8 comes in code 01 and is followed
* by a band change at state 8.
vsupply supply   0 pwl(0 0 5n {vdd})
vlb     lb_drive 0 pwl(0 0 30n 0 30.1n {vdd} 80n {vdd} 80.1n 0 130n 0 130.1n {vdd} 180n {vdd} 180.1n 0)
vhb     hb_drive 0 pwl(0 0 30n 0 30.1n {vdd} 55n {vdd} 55.1n 0 80n 0 80.1n {vdd} 130n {vdd} 130.1n 0
+ 155n 0 155.1n {vdd} 180n {vdd} 180.1n 0)
vg3     g3_drive 0 pwl(0 0 105n 0 105.1n {vdd})
rsource  rfin vss_in 50
rload_lb rfout_lb vss_lb 50
rload_hb rfout_hb vss_hb 50

xfixture rfin rfout_lb rfout_hb lb_drive hb_drive 0 0 0 g3_drive supply vss_in vss_lb vss_hb
+ erraband_fixture

* No shunt on any node: an off stack's inner node left to leakage must show
* its own level. The raised iteration limits let code 11 at full supply converge.
.option method=gear reltol=1e-4 itl1=1000 itl6=1000
.control
save i(vsupply) v(supply) v(xfixture.vcc)
* No tone is applied, so the step is set by the supply edges alone. 20 ps
* still puts about ten points across each 0.2 ns bump of vcc at a code change.
tran 20p 205n 0 20p
set wr_singlescale
set wr_vecnames
let supply_ma = -1000 * i(vsupply)
let vcc = v(xfixture.vcc)
let source = v(supply)
wrdata codes.txt supply_ma vcc source

* ---- every node at rest in each code and state ----
* An off Q4 under a biased array charges its collector node by leakage, far
* slower than the transient above, so device voltages are read at rest.
* The sources get dc values only now, since a dc value would also set the
* transient's starting point. The reset drops the transient's last state,
* from which the operating points do not converge.
let high = v(supply)[length(v(supply)) - 1]
set high = "$&high"
reset
setplot const
let level = $high
alter vsupply dc = $&level
compose lb values 0 1 1 0 0 1 1 0
compose hb values 0 1 0 1 1 0 1 0
compose g3 values 0 0 0 0 1 1 1 1
let index = 0
foreach name 00_0 11_0 10_0 01_0 01_8 10_8 11_8 00_8
  let lb_level = level * lb[index]
  let hb_level = level * hb[index]
  let g3_level = level * g3[index]
  alter vlb dc = $&lb_level
  alter vhb dc = $&hb_level
  alter vg3 dc = $&g3_level
  op
  let supply_ma = -1000 * i(vsupply)
  wrdata op_{$name}.txt all
  setplot const
  let index = index + 1
end
.endc
.end
