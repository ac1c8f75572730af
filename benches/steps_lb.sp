* steps_lb.sp  S-parameters, noise and bias in the nine gain states, low band
.include spice/erraband.spice
.include benches/harness.inc

vsupply  supply   0 dc {vdd}
vlb      lb_drive 0 dc {vdd}
vhb      hb_drive 0 dc 0
vg0      g0_drive 0 dc 0
vg1      g1_drive 0 dc 0
vg2      g2_drive 0 dc 0
vg3      g3_drive 0 dc 0
v1       rfin     vss_in dc 0 ac 1 portnum 1 z0 50
v2       rfout_lb vss_lb dc 0 ac 0 portnum 2 z0 50
rterm    rfout_hb vss_hb 50 noisy=0
xfixture rfin rfout_lb rfout_hb lb_drive hb_drive g0_drive g1_drive g2_drive g3_drive supply
+ vss_in vss_lb vss_hb erraband_fixture

* rshunt, 1 TOhm on every node, steadies each state's operating point at
* the slow corner. The codes bench, which reads the off devices, sets none.
.option sparse rshunt=1e12
.control
set wr_singlescale

* ---- gain code of each state, bit by bit ----
* Vectors of the const plot stay visible while each analysis makes a new plot.
setplot const
let high = @vsupply[dc]
compose bit0 values 0 1 0 1 0 1 0 1 0
compose bit1 values 0 0 1 1 0 0 1 1 0
compose bit2 values 0 0 0 0 1 1 1 1 0
compose bit3 values 0 0 0 0 0 0 0 0 1

foreach state 0 1 2 3 4 5 6 7 8
  let level0 = high * bit0[$state]
  let level1 = high * bit1[$state]
  let level2 = high * bit2[$state]
  let level3 = high * bit3[$state]
  alter vg0 dc = $&level0
  alter vg1 dc = $&level1
  alter vg2 dc = $&level2
  alter vg3 dc = $&level3

  * every node at rest, for the steering bases and the supply current
  op
  let supply_ma = -1000 * i(vsupply)
  set wr_vecnames
  wrdata op_lb_{$state}.txt all
  unset wr_vecnames

  sp lin 317 1e9 80e9
  let Rbase = 50
  wrs2p steps_lb_{$state}.s2p

  * the spectrum is the plot before the integrated noise
  noise v(rfout_lb, vss_lb) v1 lin 121 20e9 50e9
  setplot previous
  wrdata noise_lb_{$state}.txt inoise_spectrum

  * each element's output noise at band centre, states 0 and 8 only; a
  * single point makes no integrated plot, so the spectrum stays current
  if ($state = 0) | ($state = 8)
    noise v(rfout_lb, vss_lb) v1 lin 1 28e9 28e9 1
    set wr_vecnames
    wrdata budget_lb_{$state}.txt all
    unset wr_vecnames
  end
end
.endc
.end
