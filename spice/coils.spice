* ============================================================================
* coils.spice  lumped coils with Q = 10 at band centre
* ============================================================================
* Series R = 2*pi*fc*l/10 sets Q = 10 at fc. No capacitance to substrate.

* ---- single coil ------------------------------------------------------------
.subckt coil a b l=100p fc=33g
l1 a m {l}
r1 m b {6.283185*fc*l/10}
.ends coil

* ---- coupled pair -----------------------------------------------------------
* Primary written from vcc to the collector, secondary from the base to its
* bias node. k < 0 in this order gives a positive mutual seen from the hot
* ends, so the bridge resonates with cp and places the zero.
.subckt coupled_coils vcc_end coll base bias_end lp=290p ls=290p k=-0.5 fc=28g
lp vcc_end mp {lp}
rp mp coll {6.283185*fc*lp/10}
ls base ms {ls}
rs ms bias_end {6.283185*fc*ls/10}
kps lp ls {k}
.ends coupled_coils
