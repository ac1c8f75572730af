==================
Erraband datasheet
==================

.. include:: tables/run.rst

1. Description
==============

Erraband is a band-switched low-noise amplifier for one receive element of a
28/39 GHz phased-array radio on IHP SG13G2. One 50 Ohm input serves both
bands. An emitter-degenerated common-emitter stage (Q1) behind a two-section
LC ladder drives a common-base pair, whose band pins steer Q1's current into
the low-band (24.25 to 29.5 GHz) or the high-band (37 to 43.5 GHz) path. Each
path has a magnetic-capacitive coupled interstage network and a cascode
output stage with its own 50 Ohm output. Every gain device is an npn13G2, and
each stack of two HBTs runs from 1.5 V (1.35 to 1.65 V, -40 to 85 C). A 4-bit
gain code steps the gain down by 1 dB a state over 8 dB, by steering part of
the active cascode's current into a dump node, for an array's taper. The
IP draws 18.7 mW (LB) and 20.3 mW (HB) at typical. Each stage returns its
current to a ground pin of its own, and every figure below assumes the die's
ground network of section 3.1 between those pins and the reference.

Unless a table says otherwise, figures come from ``bash .ci/run`` on a clean
clone of commit 0e277f3 on 2026-12-24, written "the CI run" below
(``signoff run signoff/erraband.toml`` inside ``make check``), with all six
drawn cells (lna_input, lna_split, band_switch, bias_mirror, cascode_lb and
cascode_hb) simulated from their extracted layouts, the coils as lumped
models and the decoder as its standard cells' transistors. This source is
written "extracted IP" below. signoff labels these rows "met on the
schematic", because the decoder's gates are simulated from the kit's SPICE
netlists and not from an extraction of the routed layout. The plots in
doc/figures were drawn by ``make figures`` (figures.mk) from its own
``signoff sim`` runs on a clean clone of commit 36b7a5a, whose circuit is
that of the CI run but for Rmid1 and Rmid2 (section 5.2), except where a
plot names its own run. The two cascode layouts were drawn again by
layout/gds_png.py from the GDS of the CI run's circuit.

1.1 Summary
-----------

The table lists every row of signoff/erraband.toml with its worst figure
over the corners typ, slow, slow_cold and fast (mismatch rows over their 10
fixed-seed samples), from the |run|. It is written by ``make datasheet``
from the run's values.csv and checked against signoff's own table of the
run. "Extracted IP" means the simulated circuit with every drawn cell
extracted, the coils lumped and the decoder as its standard cells'
transistors. Stretch rows gate nothing, and a row that is missed
stands on signoff/pending with its attempts. The IIP3 rows are the model's
figures, and the circuit itself misses that stretch row (section 11).

.. include:: tables/summary.rst

2. Block diagram
================

The signal path is shown below. Coils are lumped models with Q = 10 at their
band centre and sit outside the drawn core.

::

                ladder L1 C1 L2 Lsh              LB: Lp|Ls, Cp, k<0
    rfin --Cdc--L1--+--L2--+--[Q1]--split--+--[Q2 CB]--Lp|Ls--[Q4]-[Q5]--Lo--Co-- rfout_lb
                    C1    Lsh   |          |
                          vb1   Le         +--[Q3 CB]--Lp|Ls--[Q4]-[Q5]--Lo--Co-- rfout_hb
                                                       HB: Lp|Ls, Cp, k<0
    band_lb, band_hb, gain[3:0] --[gain_control]--> band lines, steer[7:0] and steer_n[7:0]
    band lines --[band_switch]--> en_lb, en_hb, replica sources on and off
    iref --[bias_mirror]--> vb1, vb4_lb, vb4_hb
    vcc --4 Ohm || 4 Ohm--> vcc_in (Lp of both bands)    vcc --2 Ohm--> vcc_lb, vcc_hb (Lo, arrays)
    Q5: 39 (LB) or 37 (HB) steering units, each sending its share of Q4's current
    to the output or to the dump node, as steer sets them

3. Ports
========

The IP has the ports in the following table. RF ports are DC-blocked on chip.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Description
   * - rfin
     - in
     - 50 Ohm RF input, shared by both bands
   * - rfout_lb
     - out
     - 50 Ohm output, 24.25 to 29.5 GHz
   * - rfout_hb
     - out
     - 50 Ohm output, 37 to 43.5 GHz
   * - band_lb, band_hb
     - in
     - Band selects, CMOS levels referred to vcc
   * - gain[3:0]
     - in
     - Gain code, CMOS levels referred to vcc: code n sets the gain n dB
       below code 0 for n = 0 to 8, and codes 9 to 15 act as 8
   * - iref
     - in
     - Reference current, 100 uA into the pin, which sits at one VBE
       (0.66 to 0.81 V over the corners)
   * - vcc
     - supply
     - 1.5 V (1.35 to 1.65 V)
   * - vss_in
     - ground
     - Return of the input stage and the split pair (Le of Q1, C1, the
       bypasses of Lsh and of the split bases, Cpri, the decoupling of
       vcc_in), and the reference of rfin
   * - vss_lb, vss_hb
     - ground
     - Return of each cascode stage (Le of Q4, the bypass of Ls, the
       steering bases' bypasses, the dump node, the decoupling and damping
       of its rail, the steering array's substrate ties), and the reference
       of its output
   * - vss
     - ground
     - Bias mirror, band switch, decoder and the substrate of the other
       devices

No pin or net is named gnd, because ngspice joins a node of that name to its
global ground inside every subcircuit, which would bypass any impedance in
the return.

3.1 Ground returns and supply domains
-------------------------------------

Every bench, the model's decks and the drawn cells' own benches model the
die's ground as in the following table. Each RF source or load is referred
to the pin of the stage that it faces, and the supplies and control pins to
the bench's reference.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Element
     - Value
   * - Each ground pin to the die node
     - 10 pH in series with 0.05 Ohm
   * - Die node to the bench's reference
     - 10 pH
   * - vcc from the supply
     - 0.5 nH and 0.2 Ohm, ramped from 0 in 5 ns
   * - Band and gain pins
     - 200 Ohm, 100 ps edges
   * - iref
     - 100 uA through a PMOS mirror of kit devices

vcc is split behind its pin into three rails. vcc_in feeds Lp of both bands
through two 4 Ohm rppd feeds in parallel and is decoupled by Cdp (1.95 pF in
each cascode cell) to vss_in. vcc_lb and vcc_hb feed Lo, the steering array
and its dump node through 2 Ohm each and are decoupled by Cdo to their own
pins. The damping branches (10.9 Ohm and 26.9 pF in four MIM instances in
each cascode cell) stay on vcc. With one vcc net,
Lp's decoupling on vss_in and Lo's on the cascode's pin put the domains in
parallel behind their bumps, which cost the HB path 2.5 dB of rejection at
fast (schematic, failure notes, section 13). The feeds cost about 9 mV of
Q4's VCE at slow_cold (schematic cascodes, before the gain steps).

With ideal returns S12 stayed below -75 dB, so the mu rows said little. With
this network and every cell extracted, S12 peaks inside the active band
and stays below about -47 dB from 1 to 80 GHz at every corner (section 6,
read from the run's Touchstone files, not a row). With the schematic cascodes it reached -37.0 dB near 79 GHz (CI run of
commit 76cd054), and before the gain steps -21.1 dB at 80 GHz (CI run of
commit 73c221f). mu stays above 1 from 1 to 80 GHz in both modes, and a slip
that returns Q1's emitter to vss_lb is caught by the S11 rows (section 12).

4. Band codes
=============

The band pins select the mode as shown below, and the gain code acts in every
mode that has a path on. Every code is safe at gain states 0 and 8. The
highest collector-emitter voltage of an off HBT is 1.24 V (row
off_device_vce, at typ), across Q1 in standby. The off Q4 of the inactive
band, and of both bands in standby, reads at most 0.93 V (LB, at fast),
since Rmid holds its collector a VBE below the on level (section 5.2). The
largest reverse emitter-base voltage of any HBT is 0.73 V (row reverse_veb,
at fast), across the off Q3 in low-band mode. These figures come from an
operating point in each code and state of the codes bench in the CI run,
with no shunt on any node.

Over the whole supply and temperature range the off Q4 reads at most
1.13 V and Q1 in standby at most 1.51 V, both at ff, 1.65 V and 85 C. They
come from one ``signoff sim`` sweep of the codes bench at typ, slow and fast,
each at 1.35 and 1.65 V and at -40, 27 and 85 C, on the circuit of the CI
run with every cell extracted. The supply currents in the table come from
the codes bench of the |run| (|source|).

.. include:: tables/band_codes.rst

5. Gain steps
=============

A 4-bit code on gain[3:0] sets the gain n dB below code 0 for n = 0 to 8, so
that an element can follow an array's amplitude taper, and codes 9 to 15 act
as 8. The gain is stepped after Q4, by current steering: Q5 of each cascode is
an array of npn13G2 units of Nx = 1 whose emitters share Q4's collector, 39
in the LB array and 37 in the HB array. Sixteen (LB) or fifteen (HB) units
always feed the output. The others are unit pairs in eight groups, each pair with one collector on the output node and one on a dump
node of its own, and exactly one of the two conducting. Group k moves to the
dump side in every state from k on. The input stage, the split pair and the
interstage network see the same bias and impedances in every state, so the
input match holds, and the output node always carries the same 39 (LB) or
37 (HB) output-side collectors, so the phase holds to first order.

5.1 Decoder
-----------

gain_control (rtl/gain_control.sv) takes band_lb, band_hb and gain[3:0] and
drives the band lines of band_switch and one thermometer, steer[7:0] with its
complement, shared by both arrays. It has no clock and no state. Yosys maps
it to 21 of the kit's standard cells (72 MOS) on vcc, and every bench
simulates that netlist as the cells' transistors. Its truth table is given
below. band_lb_line and band_hb_line follow band_lb and band_hb, and steer_n
is the complement of steer.

.. list-table::
   :header-rows: 1
   :widths: 20 15 30 35

   * - gain[3:0]
     - State
     - steer[7:0]
     - Output-side units
   * - 0
     - 0
     - 0000 0000
     - 32
   * - 1
     - 1
     - 0000 0001
     - 29
   * - 2
     - 2
     - 0000 0011
     - 26
   * - 3
     - 3
     - 0000 0111
     - 24
   * - 4
     - 4
     - 0000 1111
     - 21
   * - 5
     - 5
     - 0001 1111
     - 19
   * - 6
     - 6
     - 0011 1111
     - 17
   * - 7
     - 7
     - 0111 1111
     - 15
   * - 8 to 15
     - 8
     - 1111 1111
     - 13

The testbench (rtl/gain_control_tb.sv, command bench ``logic``) runs all 64
input codes on the RTL and on the gate netlist, checks the thermometer, the
complements and the band lines against the unit table, and that each state
lands within 0.6 dB of its step by the step equation, and fails on any
unknown output. It read 0 failures in the CI run.

5.2 Steering array
------------------

The array's design values are given below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - Value
   * - Units
     - LB: 39 npn13G2 of Nx = 1, each a separate instance, 16 always on
       the output side, 23 in groups of 4, 3, 4, 3, 2, 3, 2, 2 with
       dump-side partners (62 HBTs). HB: 37 units, 15 always on the output
       side, 22 in groups of 4, 3, 3, 3, 3, 2, 2, 2 (59 HBTs)
   * - Current density
     - about 0.10 mA a unit (LB, Q4 of Nx = 6 at about 4 mA) and 0.17 mA
       (HB, Q4 of Nx = 10 at 5.35 mA), at typ
   * - On level
     - vcc_lb or vcc_hb, through a PMOS switch of 1 um a unit
   * - Off level
     - 0.775 of vcc_lb or vcc_hb (0.31 V below the on level at typ), from
       an rppd divider of 750 Ohm and 2.6 kOhm with 7.8 pF
   * - Unit base
     - On its group's line, with a 0.3 pF cap_cmim bypass of its own
   * - Dump node
     - Two 4.5 pF cap_cmim to the cascode's pin, fed from its rail through
       10 Ohm
   * - Inactive band and standby
     - The divider's foot opens on the band line and a PMOS lifts the off
       level to the on level, so every base sits at the on level and the
       divider draws no current
   * - Common emitter node
     - Rmid1 and Rmid2 in series to the cascode's pin, rppd of 0.5 um
       width and 190 um in all (about 98 kOhm). With the band off they
       carry about 8 uA and hold the node a VBE below the on level, so the
       off Q4 does not depend on leakage. Rmid1 (14 um LB, 5 um HB) is drawn
       at the node, so that Rmid2's capacitance sits behind it

Quantisation and the array's own loss set the counts. With 32 equal units
plain rounding of 32·10^(-n/20) lands every state within 0.18 dB of its
step, but the output swing reaches the output-side bases through their
collector-base capacitance and costs each state a further 0.14 to 0.48 dB
(steps benches on the schematic cascodes, before the counts were leaned), so
the counts lean to the higher gain. The kit draws one area factor per
HBT instance, so each unit is an instance of its own. That draw sets how many
units the HB array needs. At 32 units its states missed their steps by up to
0.27 dB at typ and one of 10 mismatch samples read 0.64 dB against 0.5 dB,
while at 37 units the nominal error is 0.14 dB and the worst sample 0.41 dB
(steps_hb at typ with every cell extracted, attempt records of the HB state
error in mismatch). The LB array held 32 units until one of 10 samples read
0.519 dB in the release run of commit 65f1628. At 39 units its nominal
errors are within 0.15 dB and the worst of 10 samples reads 0.39 dB at typ
(steps_lb, a single ``signoff sim`` run of commit 571081e with every cell
extracted, attempt record of the LB state error in mismatch). The array's substrate
ties go to the cascode's own pin: with them on vss, the 32 output-side
collectors returned about 45 fF of collector-substrate current through the
bias domain and the HB path read mu 0.61 near 66 GHz at fast (sp_hb, a
single ``signoff sim`` run on the schematic cascodes; failure notes, section
18).

5.3 Gain states
---------------

The figures below come from the steps benches of the |run| (``steps_lb``
and ``steps_hb``: .sp, .noise and an operating point in each state, the code
set through the gain pins' 200 Ohm sources), at typical and at the slow
corner, where the gain and the NF are worst. Error is the gain less that of
state 0 less n dB, and the phase is S21's at band centre against state 0.

.. include:: tables/gain_states.rst

S11 moves by at most 0.3 dB over the states in any corner, and the supply
current by under 0.001% (steps benches, table above and rows below). The on
bases of each array stay within 0.03 mV of each other (operating points of
the steps benches).

The rows of the project's own on the gain states are given below with their
worst figures over the corners, from the |run| (|source|, the model row
from the model).

.. include:: tables/gain_state_rows.rst

The arrays hold 39 (LB) and 37 (HB) output-side units, each count set by
its state error in mismatch (section 5.2). The larger arrays cost the LB path
about 1.2 dB and the HB path about 0.9 dB of gain. The NF rises from state 0
to state 8 through the partition noise of the steering and the output
node's own noise (section 5.5). The HB path takes more current in Q4
(Nx = 10) and a heavier primary load than the LB path to keep its state 8
within the 6 dB limit at slow, and the LB path takes a 400 pH emitter coil
on Q4 for the same reason (failure notes, section 33).

.. image:: figures/steps_lb_typ.png

.. image:: figures/steps_hb_typ.png

5.4 Gain change
---------------

The gain_change benches start from the operating point in state 8 with a
-40 dBm tone at band centre, switch to state 0 at 1.5 ns and back to state 8
at 11.5 ns, and time the output envelope (a one-period sliding DFT) until it
stays within 0.1 dB of its settled amplitude. The settled amplitude of state
8 is the one that the run starts from, because the change into state 8 has
a tail of about 11 ns (failure notes, section 43). Steering holds the supply current constant,
so the supply current cannot show the change. Each steering line is a PMOS of
1 um a unit into 0.3 pF a unit, and the off level's divider holds about
0.6 kOhm behind 7.8 pF.

5.5 Noise budget
----------------

In gain states 0 and 8 the steps benches also run a one-point .noise at
band centre (28 GHz LB, 39 GHz HB) with ngspice's contribution of every
element. benches/budget.py refers each element's output noise to the source
and groups the elements by block, and the shares of the noise factor F add
up to F - 1 within 1 %, the source counting 1. State 8 at the slow corner
has the least margin, so the budget is given there. Before the changes of
this section, the steps benches of commit 1b12cee read the following
(single ``signoff sim`` runs at slow, every cell extracted). The figures
agree with those taken from the CI run of commit b634d08.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Contributor
     - LB state 0
     - LB state 8
     - HB state 0
     - HB state 8
   * - F (NF in dB)
     - 2.52 (4.02)
     - 3.47 (5.40)
     - 2.89 (4.60)
     - 3.84 (5.85)
   * - Q1
     - 0.679
     - 0.679
     - 0.752
     - 0.751
   * - Active split device
     - 0.214
     - 0.214
     - 0.421
     - 0.419
   * - Ladder coils L1, L2, Lsh, Le1
     - 0.389
     - 0.389
     - 0.366
     - 0.366
   * - Interstage network
     - 0.055
     - 0.056
     - 0.042
     - 0.037
   * - Q4 and Le4
     - 0.034
     - 0.034
     - 0.070
     - 0.060
   * - Steering array HBTs
     - 0.080
     - 0.858
     - 0.141
     - 0.881
   * - Switches and resistors of the cascode cell
     - 0.049
     - 0.115
     - 0.055
     - 0.166
   * - Lo
     - 0.018
     - 0.106
     - 0.026
     - 0.145
   * - Bias, ground network and the other band
     - 0.007
     - 0.013
     - 0.014
     - 0.019

The array's partition noise 2qI·f(1-f) is most of what state 8 adds, and it
weighs at the input as I over the squared magnitude of H, the current at
Q4's collector per volt of source EMF. Q1 is the largest term in every
state. Five changes were tried against the margin rows of 5.1 dB (LB) and 5.6 dB (HB), and
their records are kept with the failure notes (sections 41 and 42):

- Less current in Q4 lowered H as well, since Q4's transconductance is not
  set by its emitter coil alone, and the high band got worse.
- A smaller Q4 emitter coil raised H at the same current and met both
  rows (5.08 dB LB with 300 pH, 5.59 dB HB with 150 pH), but it put the LB
  IIP3 below its stretch row, whose margin at fast was 0.76 dB, and
  deepened the HB state 8 beyond the state error's row in mismatch.
- More current in Q1 lowers Q1's share and raises the IIP3 in both bands.
  Q1's mirror fingers at L = 0.21 um in place of 0.3 um give about a
  quarter more current (19.0 mW LB and 20.3 mW HB at typ, single
  ``signoff sim`` run of the function bench) and took state 8 at slow from
  5.48 to 5.35 dB (LB, with the 39-unit array) and from 5.85 to 5.73 dB
  (HB).

The last change is built, and both margin rows stand on signoff/pending
with their best figures. The budget of the |run| is given below
(|source|).

.. include:: tables/noise_budget.rst

6. Electrical characteristics
=============================

Every row of the specification and of the project's own configuration is
listed with its worst figure in the summary (section 1.1). The rows hold at
gain state 0 unless they name the states, and the corners are those of
``signoff/corners.limits.toml``. Mismatch rows are 10 fixed-seed samples at
typical, and at typical and fast for S11. The figures at every corner are
given below, from the |run| (|source|). S12 is read from the sp benches'
Touchstone files, and the other figures from what the benches printed.

.. include:: tables/corners.rst

mu itself has its minimum at 1 GHz in every corner, where both ports are
almost lossless reactances, so the source-side mu' above gives the real
margin, about 1.15 near 73 GHz at worst. Before the LB cascode's
output bus was moved clear of the array's emitter node, the magnitude of S22 in the LB path
rose just above 1 from 70 to 80 GHz at fast (mu 0.998 at 80 GHz, single
``signoff sim`` run, failure notes, section 32). The P1dB staircases hold a
-60 dBm reference step and then 2 dB steps from -26 to -10 dBm, each for
1 ns and read over its last 0.5 ns, and a run whose read step drifts by
more than 0.02 dB over its window is void.

S22 is the highest output match over the active band, and the gain peak is
the frequency of the highest S21 from 1 to 80 GHz (figures s22_max_db and
gain_peak_ghz of the sp benches, which no row reads). No row of the
specification limits the output match, whose highest value over each band
is given in section 6.1, with Lo and Co tuned for gain across the drawn
output bus. S12 is below
-47.6 dB from 1 to 80 GHz in both modes at every corner, with its highest
values inside the active band (read from the run's Touchstone files, not a
row).

6.1 Response over each band
---------------------------

The table below gives the lowest and the highest S21 and the highest S22 over
each active band at every corner, in the band's own mode. The figures are read
from the Touchstone files of the sp benches of the |run| (|source|), at every
sweep point inside the band and at both band edges.

.. include:: tables/band_response.rst

7. Frequency response
=====================

S21, S11 and NF against frequency in each mode at every corner are plotted
below, drawn by ``make figures`` from its own sp_lb and sp_hb runs
(extracted IP, section 1).

.. image:: figures/sp_lb_corners.png

.. image:: figures/sp_hb_corners.png

8. Model
========

The model (``python3 -m model``, the command bench ``model``) reduces each
stage to its two-port admittance at each frequency, measured on the extracted
cells at the same corner with the circuit's own bias. The front stage runs
from rfin to the primary (ladder, Q1 and the common-base device), the cascode
stage from the primary and the secondary to the output. Between them the
coupled coils are solved from their equations, with the netlist's values and
coil resistance and the secondary's bypassed cold end. Each block port is
driven against its own domain's ground pin (the input and the primary
against vss_in, the secondary, its cold end and the output against the
band's pin), so the die's ground network sits inside the measured
admittances. The model then
cascades gain node by node, noise by Friis and third-order intercepts, and
places each network's lossless poles and zero at gain state 0, and steps
the gain and NF to the other states as section 8.1 describes. ``make model
BAND=lb CORNER=slow STATE=0`` prints one band and corner and plots the model
over the transistors in one state. Every figure below is from the |run|
(model, against the |source|).

.. include:: tables/model.rst

The HB network's Cp is about as large as the capacitance at its secondary
(both about 26 fF at typ, with Q4 of Nx = 10), so its two poles lie close
together. The poles are lossless
natural frequencies of the network with the stage capacitances, and the
loaded passband peaks lower. The plots below compare the model's S21 with the
whole circuit's at typical.

.. image:: figures/model_lb_typ.png

.. image:: figures/model_hb_typ.png

The IIP3 comes from DC sweeps of each stage's collector current against its
input voltage, fitted by a cubic around the bias and closed around the
emitter coil's reactance at the band centre, and referred to the source by
the transistors' node voltages per volt of EMF. The output's voltage swing,
which sets the transient P1dB, is not in it.

The noise cascade is split at the split device's collector, so every element
belongs to exactly one of its two stages. The front stage (ladder, Q1 and the
split pair) has its NF taken into a short at that node. The second stage (the
coils, Rpri, Cpri, Cp and the cascode) is driven there by a test current
beside the front stage's output admittance, and its own noise is read as an
input current i2. With H the front stage's short-circuit current per volt of
source EMF and T0 = 290 K, the model's noise factor is

::

    F = F1 + i2^2 / (4 k T0 Z0 |H|^2)

which is the Friis sum with the front stage's exchangeable gain. It holds
although the front stage's output conductance is close to zero and can be
slightly negative at the band centre, where an available gain is not
defined. The earlier cascade put the primary's loading in both stages and
read 0.2 to 1.4 dB high (CI run of commit 1bb6cb9). Both stages take their
noise from .noise runs of the transistors, so the NF error checks the split and the cascade rather than
a noise model of the devices. The model prints it as nf_error_lb_db and
nf_error_hb_db beside the gain errors.

8.1 Gain states
---------------

Each state's gain follows from the steering equation with the unit areas of
the schematic netlist. With f the output side's share of the conducting
emitter area in state n and k the output current per unit of dumped current,
which reaches the output node through the dump node's feed, Lo's cold end,
Lo and Rsh,

::

    G(n) = G(0) + 20 log10 |(f + (1 - f) k) / (1 + f (1 - f) L)|,   L = gm Cbc / (Cbc + Cb) Zc

The dump node's 9 pF hold k near -52 dB at both band centres. L is the
output swing's pull on the split. The swing reaches every conducting
output-side base through its Cbc (at zero base-collector bias, from a
one-unit deck) and that base's own bypass Cb (0.29 pF), and gm is the whole
array's, so the output side's share falls where both sides conduct and not
in state 0. Over the corners Cbc is 1.7 to 2.1 fF, the collector node's
impedance Zc 47 to 85 Ohm and L 0.055 to 0.106, which deepens the middle
states by up to 0.2 dB. Steering adds partition noise 2qI·f(1-f) at the output node,
with I the array's current, and the output node's own noise i_o^2 (Rsh, Lo's
loss and the load) rises against a signal that falls as f. With H the
collector current per volt of source EMF in state 0, taken as Q4's emitter
current,

::

    F(n) = F(0) + [2qI f(1 - f) + i_o^2 (1 - f^2)] / (f^2 4 k T0 Z0 |H|^2)

The model prints the gain and NF of every state against a whole-circuit run
in that state (state_gain_error_lb_db, state_gain_error_hb_db and the NF
errors), and the rows model_states_lb and model_states_hb hold the gain error
to 0.5 dB in every state at every corner. ``make model BAND=hb CORNER=slow
STATE=8`` plots one state against the transistors.

The model's states at the slow corner, where the NF of state 8 is nearest
its limits, are given below against the transistors (|run|, model bench).

.. include:: tables/model_states.rst

The largest gain errors over the states at every corner are the rows
model_states_lb and model_states_hb (section 5.3), and state 0 carries most
of them. The output bus's 7 fF to the array's
emitter node is positive feedback round the common-base array, and the
steering equation leaves it out. The NF of state 8 is within 0.25 dB, so
the partition noise and the output node's own noise account for the rise of
the NF over the states.

.. image:: figures/model_hb_s8_slow.png

9. Drawn cells
==============

Each drawn cell is built by its Magic Tcl script in layout/, with npn13G2
and rppd from the kit's KLayout PCells and MIMs from Magic's generator, and
is judged in its own configuration of kind analog with one row measured on
the cell alone, in a bench with the die's ground network of section 3.1.
Its plot is drawn from the built GDS by layout/gds_png.py. In lna_input and
lna_split the capacitor plates are labelled vss_in and the one substrate tap,
on Metal1 only, vss. Every substrate tap of a cascode cell is on that
cascode's own pin (vss_lb or vss_hb), since two grounds that both tap the
substrate would be joined in the extraction. The table gives each cell's
size and own row.

.. list-table::
   :header-rows: 1
   :widths: 14 18 32 12 12 12

   * - Cell
     - Size
     - Own row
     - Limit
     - Worst
     - Corner
   * - lna_input
     - 81.0 x 55.2 um
     - Q1's current gain at 28 GHz
     - >= 6
     - 6.55
     - slow
   * - lna_split
     - 112.3 x 37.7 um
     - Off-path output at 39 GHz
     - <= -35 dB
     - -49.0 dB
     - typ
   * - band_switch
     - 21.0 x 16.3 um
     - Enable drop at 50 uA
     - <= 5 mV
     - 1.93 mV
     - slow
   * - bias_mirror
     - 65.0 x 33.6 um
     - iref pin voltage at 100 uA
     - <= 0.95 V
     - 0.81 V
     - slow_cold
   * - cascode_lb
     - 511.8 x 324.0 um
     - State 8 against state 0 at 28 GHz, Lo on coll
     - -8.5 to -7.5 dB
     - -8.38 dB
     - slow
   * - cascode_hb
     - 570.8 x 254.5 um
     - State 8 against state 0 at 39 GHz, Lo on coll
     - -8.5 to -7.5 dB
     - -8.34 dB
     - fast

The figures come from ``signoff run`` on each cell's configuration in the CI
run, whose cascodes carry Rmid1 and Rmid2 (section 5.2). Every one of the six ended SIGNOFF PASS with zero DRC errors, an
LVS match and its planted layout fault (band_switch and both cascodes)
caught by LVS. The kit's density and antenna rules were not run on these
cells.

.. image:: figures/layout_lna_input.png

.. image:: figures/layout_lna_split.png

.. image:: figures/layout_band_switch.png

.. image:: figures/layout_bias_mirror.png

9.1 Cascodes
------------

Each cascode places its array HBTs (62 in the LB cell, 59 in the HB cell)
on one row, 5.8 um (LB) and 6.7 um (HB) apart, in an order where the
output-side units of the fixed line and of every group line sum to the row's
centre, so the conducting output area of every state is centred. Each base's
0.3 pF bypass sits in a tier just above or below its unit, at most about
21 um of wire away, and Q4 sits at the row's centre (HB) or above it (LB),
its collector joined to the array's common emitter node by a few um of
metal. The output bus runs the length of the row on TopMetal1, clear of the
common emitter node, because coupling from the output back to that node is
positive feedback round the common-base array: each fF deepens state 8 by
about 0.05 dB. About 0.15 fF a unit of it sits inside the kit's npn13G2 cell.
The bus adds about 120 fF to the output node in each cell, which Lo
resonates (133 pH LB, 65 pH HB). The coil terminals are pins on TopMetal2.
Rmid2 lies along the row, turned a quarter, below the lower bypass tier
(LB) or between that tier and the base tracks (HB). Rmid1 hangs from the
common emitter node's bus, in the row's empty centre slot (LB) or just
past the row's east end (HB), and the extracted wiring on that node grows
by 0.7 fF (LB) and 1.4 fF (HB). Neither cell grew.

.. image:: figures/layout_cascode_lb.png

.. image:: figures/layout_cascode_hb.png

9.2 Decoder
-----------

The decoder's gate netlist (benches/gates.py, 21 cells) is placed and routed
by the OpenROAD flow scripts on the ihp-sg13g2 platform (flow/, ``make
flow``) and timed with OpenSTA on the routed result, one corner at a time,
with a 5% derate on cells and nets. Its ports are held to a 10 ns virtual
clock with 2 ns input and output delays, half of the 20 ns allowed for a gain
change. The flow adds no port buffer and no hold delay cell, so the routed
netlist is the one that every bench simulates. The routed layout is built in
CI and not committed.

The flow bench's figures in the |run| are given below.

.. include:: tables/flow.rst

The core is 23.5 x 18.9 um (444.5 um2) inside a 39.8 um square die, with a
power grid of its own on Metal1 rails and Metal4 stripes, because the
platform's grid on the top metals does not fit a core this small.

.. image:: figures/layout_gain_control.png

``make pex`` prints the extracted IP's typical figures beside the
schematic's, in gain states 0 and 8 of both bands. The schematic cells carry
no wiring estimate, while Lo is tuned for the drawn output buses, so the
schematic's output node sits about 120 fF light and off its band. In the run
on a fresh clone of commit 8ff7e04, extraction raised the gain by 3.7 dB (LB) and
5.3 dB (HB) in state 0 and by 3.4 and 4.7 dB in state 8, moved each NF by at
most +0.20 dB, lowered the LB and HB S11 by 1.0 and 1.8 dB and brought the HB
state error from 0.78 to 0.27 dB. The schematic's LB rejection (7.5 dB) shows
the same detuning.

10. Start-up and band change
============================

The function bench ramps vcc from 0 in 5 ns through 0.5 nH, holds a -40 dBm
tone at 28 GHz in low-band mode, changes band at 65 ns and holds a 39 GHz
tone to 116 ns. After the transient it takes an operating point of each
mode, whose supply current is the settled value that start-up and the band
change are timed against (within 2 %). The figures of each mode are read in
its last 3 ns, and a run whose window lies more than 0.3 % from its
operating point is void. The bias settles with a tail of about 10 ns, partly
HBT self-heating, so start-up misses the specification's 20 ns (row startup
in section 1.1, on signoff/pending), while the band change settles within
about 6.5 ns. Until the bench was corrected it read start-up against a
window 22 ns after the ramp, still 1.6 to 2.5 % above the settled current,
and passed on a wrong figure (failure notes, section 44). The waveforms of
the function, P1dB and gain_change benches were read at typ and slow_cold
for this bench timing (single ``signoff sim`` runs), and every step of the
P1dB staircases holds a flat envelope before it is read. The plot is drawn
by ``make figures`` from its own run of the function bench at typ.

.. image:: figures/startup_typ.png

11. Limits of the design
========================

- The input P1dB misses the stretch row's -20 dBm in both bands (-21.74 dBm
  LB and -22.35 dBm HB at fast, CI run).
  Three attempts in each band locate the compression in the front stage. A
  lighter output load (Rsh 0.64 kOhm LB, 255 Ohm HB) and more degeneration in
  the HB cascode (Le4 350 pH) moved it by under 0.1 dB while the gain fell by
  0.55 to 1.6 dB. More degeneration in Q1 (Le1 48 pH) met the limit
  (-18.70 dBm LB, -19.78 dBm HB at fast) but raised the LB S11 at fast from
  -10.0 to -8.1 dB, within the mismatch spread of its -6 dB row, and the NF
  at slow by 0.13 dB in both bands. The attempts are recorded with each row
  (out_of_reach in signoff/erraband.toml), and both rows stand on
  signoff/pending. Earlier LB figures were -36.7 dBm in the first circuit,
  -21.3 dBm after the gain was brought to its budget, -20.9 dBm with the
  drawn core and -21.2 dBm with the die's ground, and LB Q4 of Nx = 8 read
  -21.1 dBm. The model's IIP3 meets -10 dBm at every corner, but the
  circuit itself misses -10 dBm in both bands in a two-tone transient,
  because the quasi-static model leaves out the output swing. The transient
  P1dB with the usual 9.6 dB points to about -12 dBm at fast.
- The model's gain states leave out the drawn output bus's coupling to the
  array's emitter node, and its HB states sit up to about 0.48 dB above the
  transistors at slow_cold against 0.5 dB (row model_states_hb, CI run).
- The HB gain states in mismatch are held by the 37-unit array, whose worst
  of 10 samples at typ reads 0.454 dB against 0.5 dB (steps_hb, CI run). The
  kit's one area draw per instance sets that spread, and every device added
  ahead of the array in the netlist moves the fixed-seed draws that its
  units take. Of four such sets of 10, two held the row (0.34 and 0.454 dB)
  and two missed it in one sample each: 0.557 dB with six more bias mirror
  devices (failure notes, section 42) and 0.711 dB in the CI run of commit
  b903c28, whose single hold resistor in each cascode added one device
  (sample 2, which also read 1.8 dB less HB gain). About one sample in 20
  therefore lies beyond the row.
- Neither NF margin row of the project's own is met: state 8 at slow reads
  about 5.35 dB (LB) and 5.73 dB (HB) against 5.1 and 5.6 dB, so the input
  port's protection (design review, R47) has no room yet. The smaller Q4
  emitter coils that met them cost the LB IIP3 and the HB state error in
  mismatch (section 5.5).
- The drawn cascodes are 512 x 324 um (LB) and 571 x 255 um (HB), mostly
  MIM. Their output buses run the length of the array row and add about
  120 fF to the output node, so Lo is 133 pH (LB) and 65 pH (HB) and its
  parallel resistance at Q = 10 is low. The output match, which no row
  limits, reaches -3.5 dB (HB, slow). The wire resistance of the long
  emitter and output buses was not extracted, and current density was not
  checked.
- The coils are not drawn. They are lumped with a
  fixed series resistance, so their DC resistance in the model is the RF one.
  The Q4 replicas carry six times that resistance to match.
- The replica base resistor of Q1 was sized for a 1 nH Lsh. With 1.3 nH,
  under 0.1 mV of base drop is not tracked.
- mu approaches 1 below 10 GHz at every corner (1.0001 at worst), where both
  ports are nearly lossless reactances.
- The LB S11 spreads in mismatch to -8.9 dB over the 10 samples at fast
  (nominal -10.4 dB, CI run; -7.7 dB before the gain steps), which
  the rows s11_lb_mismatch and s11_hb_mismatch now hold at -6 dB. The cause
  is Q1's own area draw. The kit draws one area factor for each npn13G2
  instance whatever its Nx, and Q1 is one instance of Nx = 8, so it takes the
  whole of it. The factor scales Q1's junction capacitances and its emitter
  resistance, and at fast the match is centred above the band, so the
  24.25 GHz edge sees each shift in full. In the trace (sp_lb at fast, 10
  samples, circuit of commit 8de80a7 with its ideal ground) S11 followed
  Q1's area with a correlation of -0.99, about 0.8 dB for each 5%. With only
  Q1's area set back to 1 in each sample the spread fell from 4.8 to 1.2 dB,
  while Q1's current alone, moved from 3.95 to 7.39 mA at nominal area,
  moved S11 by 0.75 dB. Drawing Q1 as four instances of Nx = 2 narrowed the
  spread to 1.6 dB in a trial on the extracted netlist, but it needs a new
  layout of lna_input and was not adopted.
- In standby Q1's collector, the split node, has no path of the circuit's
  own. Q2 and Q3 hold their bases high, and the node rests where their
  emitter junctions supply only Q1's leakage, so Q1's collector-emitter
  voltage rises with temperature, to 1.51 V at ff, 1.65 V and 85 C against
  the 1.6 V of off_device_vce (section 4). With ngspice's gmin at 1e-15 in
  place of 1e-12, a single run of the codes deck at that crossing with the
  cells' schematics read 1.52 V, while the off Q4 read 1.126 V in both.
- The lowest VCE of Q1 or Q4 over the tone's swing is 0.397 V at slow_cold
  (function bench, CI run), at the 0.4 V edge of the range the kit's HBT
  model was fitted over, so the slow_cold figures rest partly on
  extrapolation.
- The crossings (the crossings notes) were run outside CI by ``make
  crossings`` on a clean clone of commit 8bd05a4, every drawn cell
  extracted, and met every row but start-up, which stands on
  signoff/pending. Only their codes bench was run again after Rmid1 and
  Rmid2 were added (commit 0e277f3). DRC density and antenna rules,
  electromigration and wire resistance of the drawn cells (band_switch
  excepted) were not checked.
- The decoder is timed on the flow's own parasitics at one RC corner, with
  the 5% derate standing for the RC spread. Its routed layout is not
  extracted into the analog benches, which simulate its gates from the kit's
  SPICE netlists.

12. Sign-off status
===================

In the CI run (``bash .ci/run`` on a clean clone of commit 0e277f3 with an
empty HOME, 43.1 minutes on 8 cores, exit 0) every configuration ended as
given below. The run took longer than the 28.6 minutes of commit 6ef71e9,
and longer than the plan's 30 minutes. The function bench alone ran 1079 to
1368 s a corner, and the hold resistors lengthen it by about a sixth
(failure notes, section 46). The rest of the difference was not traced.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Configuration
     - Verdict of ``signoff run``
   * - erraband
     - SIGNOFF OPEN: 49 of 54 rows met, faults 5 of 5 caught. The five
       open rows stand on signoff/pending: startup (23.7 to 29.3 ns
       against 20 ns, section 10), nf_margin_lb and nf_margin_hb (the
       project's 0.4 dB NF margin, section 5.5), and the stretch targets
       ip1db_lb_target and ip1db_hb_target, recorded as out of reach with
       three attempts each (section 11)
   * - band_switch, bias_mirror, cascode_lb, cascode_hb, lna_input, lna_split
     - SIGNOFF PASS

Every binding row of the specification in its limits file is met at every
corner with every cell extracted. The start-up row of the project's own,
which the specification asks for, is missed since its bench was corrected.
``signoff run --release`` was last run on a clean clone of commit 65f1628
(the six cells SIGNOFF PASS, erraband SIGNOFF FAIL on the LB state error in
mismatch, since met by the 39-unit array) and has not been repeated on this
commit, where the open rows would fail it again.

The planted faults are listed below with the row that catches each.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Fault
     - Caught by
   * - emitter_coil_decade (Q1's emitter coil ten times too large)
     - s11_lb (-2.45 dB at fast in the CI run)
   * - secondary_reversed (the LB secondary wound the other way)
     - model_lb
   * - emitter_return_lb (Q1's emitter coil returned to vss_lb)
     - s11_lb_mismatch at fast
   * - thermometer_off_by_one (the decoder's compare one group late)
     - logic (240 failures on the RTL and the gates)
   * - dump_unit_on_output (one LB dump-side unit wired to the output, in
       the drawn cell and its schematic)
     - state_error_lb (0.57 dB at slow in the CI run, three corners of
       four beyond 0.5 dB)
   * - band_switch_enable_short (layout, in band_switch's configuration)
     - LVS
   * - cascode_lb bypass_short_strip (layout: the upper tier's base strips
       stop short of their bypasses, in cascode_lb's configuration)
     - LVS
   * - cascode_hb bypass_tab_short (layout: the lower tier's bypass tabs
       left off, in cascode_hb's configuration)
     - LVS

13. Changes from the published design
=====================================

Erraband follows the circuit of "A Reconfigurable LNA With Compact
Magnetic-Capacitive Coupling Transformer Networks for 5G 28-/39-GHz
Applications", Section II, a 65 nm CMOS amplifier with a common-source input
stage, a switched common-gate pair and a cascode stage for each band. The
table below gives each change from that design with its reason.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Change
     - Reason
   * - Every MOS gain device is an npn13G2, so the common-gate pair becomes
       a common-base pair (Q2, Q3).
     - The IP is built on SG13G2, whose HBTs reach an fT of about 300 GHz.
   * - vcc is 1.5 V in place of 1.2 V.
     - A stack of two HBTs needs about 1.35 V at the cold corner, and each
       device stays well below BVCEO while it is on.
   * - The input transformer ladder is replaced by a two-section LC ladder
       whose second shunt element is a coil (Lsh) that also carries Q1's
       bias.
     - The specification asks for a plain two-section ladder, the coils are
       lumped, and Lsh resonates the Miller and wiring capacitance at Q1's
       base.
   * - The sign of the coupling is chosen to give a transmission zero.
     - The specification places a zero out of band, and the zero needs the
       magnetic bridge of the coupled coils to resonate with Cp.
   * - Each network places its even pole in its own band and its zero in the
       other band.
     - With Q = 10 coils the zero is only a notch, and the odd pole is
       damped.
   * - The off path is turned off at the base of its split device and at its
       Q4 replica, while its Q5 stays biased.
     - An HBT with an open collector and a biased base saturates and draws
       base current, and a cascode base pulled low leaves its emitter node
       floating.
   * - The bias comes from plain diode-connected HBT replicas with scaled
       base resistors.
     - A beta helper would lift the iref pin above vcc.
   * - The coils are lumped models with Q = 10 and sit outside the drawn
       core.
     - This IP does not lay out its coils.
   * - Each stage returns to a ground pin of its own (vss_in for the input
       stage and split pair, vss_lb and vss_hb for the cascodes, vss for the
       bias, band control and substrate), and each RF port is referred to
       the pin of the stage it faces.
     - With one shared return, 10 pH of ground inductance is already enough
       to make the amplifier potentially unstable at the fast corner.
   * - vcc is split behind its pin into vcc_in, vcc_lb and vcc_hb, each
       with an rppd feed and decoupled to its own stage's pin.
     - With one vcc net the decoupling of Lp and Lo put the stage domains in
       parallel behind their bumps, which cost the HB path 2.5 dB of
       rejection at fast (sp_hb on the schematic, section 3.1).
   * - The gain steps in 1 dB states by current steering in the cascode,
       Q5 of each band being an array of 39 (LB) or 37 (HB) units.
     - Array tapering needs gain steps that leave the input match and the
       phase alone, which steering after Q4 does.
   * - The control logic is the kit's standard cells on vcc.
     - The kit characterises them from 1.35 to 1.65 V, the range of vcc, so
       no second supply or level shifter is needed.
