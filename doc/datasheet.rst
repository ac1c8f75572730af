==================
Erraband datasheet
==================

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
IP draws 16.2 mW (LB) and 18.1 mW (HB) at typical. Each stage returns its
current to a ground pin of its own, and every figure below assumes the die's
ground network of section 3.1 between those pins and the reference.

Unless a table says otherwise, figures come from ``bash .ci/run`` on a clean
clone of commit 76cd054 on 2026-12-23, written "the CI run" below
(``signoff run signoff/erraband.toml`` inside ``make check``), with the four
drawn cells (lna_input, lna_split, band_switch, bias_mirror) simulated from
their extracted layouts and the two cascode cells and the coils from the
schematic. This source is written "extracted core" below. signoff labels these rows "met on the schematic",
because two cells stay schematic by design. Every plot in doc/figures is
made by ``make figures`` (figures.mk) from runs of its own, named beside it.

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
    Q5 of each band: 32 steering units, each sending its share of Q4's current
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
fast (schematic, doc/failures.rst section 13). The feeds cost 9 mV of Q4's
VCE at slow_cold (0.346 V in the function bench).

With ideal returns S12 stayed below -75 dB, so the mu rows said little. With
this network and the extracted core, S12 reaches -37.0 dB near 79 GHz and
lies between -56.2 and -50.0 dB at the band centres (CI run, every corner).
Before the gain steps it reached -21.1 dB at 80 GHz (CI run of commit
73c221f), through the extracted cells' parasitics. It fell by 16 dB with
the gain steps. The steering arrays' substrate ties, which go to the
cascodes' own pins and not to vss (section 5.2), are the likely cause, but
no run has isolated it. S12 was read from the runs' Touchstone
files and is not a row. mu stays above 1 from 1 to 80 GHz in both modes, and
a slip that returns Q1's emitter to vss_lb is caught by the S11 rows
(section 12).

4. Band codes
=============

The band pins select the mode as shown below, and the gain code acts in every
mode that has a path on. Every code is safe at gain states 0 and 8: the
highest collector-emitter voltage of an off HBT is 1.21 V (row
off_device_vce) and the largest reverse emitter-base voltage of any HBT is
0.74 V (row reverse_veb, on the off split device at fast), both from an
operating point in each code and state of the codes bench in the CI run.

.. list-table::
   :header-rows: 1
   :widths: 12 12 40 36

   * - band_lb
     - band_hb
     - Mode
     - Supply current, state 0 / 8 (typ, codes bench)
   * - 1
     - 0
     - Low band: Q2 and the LB cascode on
     - 10.65 / 10.64 mA
   * - 0
     - 1
     - High band: Q3 and the HB cascode on
     - 12.06 / 12.03 mA
   * - 0
     - 0
     - Standby: Q1's replica off, both split bases high, both arrays held
       on with their dividers off
     - 0.083 / 0.083 mA
   * - 1
     - 1
     - Both paths on, each with about half of Q1's current
     - 17.22 / 17.12 mA

5. Gain steps
=============

A 4-bit code on gain[3:0] sets the gain n dB below code 0 for n = 0 to 8, so
that an element can follow an array's amplitude taper, and codes 9 to 15 act
as 8. The gain is stepped after Q4, by current steering: Q5 of each cascode is
an array of 32 npn13G2 units of Nx = 1 whose emitters share Q4's collector.
Thirteen units always feed the output. The other 19 are unit pairs in eight
groups, each pair with one collector on the output node and one on a dump
node of its own, and exactly one of the two conducting. Group k moves to the
dump side in every state from k on. The input stage, the split pair and the
interstage network see the same bias and impedances in every state, so the
input match holds, and the output node always carries the same 32
output-side collectors, so the phase holds to first order.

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
     - 32 npn13G2 of Nx = 1, each a separate instance, 13 always on the
       output side, 19 in groups of 3, 3, 2, 3, 2, 2, 2, 2 with dump-side
       partners (51 HBTs a band)
   * - Current density
     - 0.125 mA a unit (LB, Q4 at 4 mA), about 0.2 mA (HB, Q4 of Nx = 10)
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

Quantisation and the array's own loss set the counts. With 32 equal units
plain rounding of 32·10^(-n/20) lands every state within 0.18 dB of its
step, but the output swing reaches the output-side bases through their
collector-base capacitance and costs each state a further 0.14 to 0.48 dB,
so the counts lean to the higher gain. The kit draws one area factor per
HBT instance, so each unit is an instance of its own. The array's substrate
ties go to the cascode's own pin: with them on vss, the 32 output-side
collectors returned about 45 fF of collector-substrate current through the
bias domain and the HB path read mu 0.61 near 66 GHz at fast.

5.3 Gain states
---------------

The figures below come from the steps benches of the CI run (``steps_lb``
and ``steps_hb``: .sp, .noise and an operating point in each state, the code
set through the gain pins' 200 Ohm sources), at typical and at the slow
corner, where the gain and the NF are worst. Error is the gain less that of
state 0 less n dB, and the phase is S21's at band centre against state 0.

.. list-table::
   :header-rows: 1
   :widths: 8 23 23 23 23

   * - State
     - LB typ: gain (error), phase, NF
     - LB slow: gain (error), phase, NF
     - HB typ: gain (error), phase, NF
     - HB slow: gain (error), phase, NF
   * - 0
     - 19.24 dB, 0.00 deg, 2.85 dB
     - 15.73 dB, 0.00 deg, 3.95 dB
     - 18.79 dB, 0.00 deg, 3.04 dB
     - 15.55 dB, 0.00 deg, 4.51 dB
   * - 1
     - 18.29 (+0.04), +0.06, 2.93
     - 14.81 (+0.07), +0.26, 4.06
     - 17.84 (+0.05), -0.23, 3.12
     - 14.62 (+0.07), +0.19, 4.62
   * - 2
     - 17.26 (+0.02), +0.19, 3.03
     - 13.81 (+0.08), +0.55, 4.19
     - 16.82 (+0.02), -0.36, 3.21
     - 13.62 (+0.07), +0.44, 4.75
   * - 3
     - 16.53 (+0.29), +0.31, 3.11
     - 13.09 (+0.36), +0.76, 4.30
     - 16.08 (+0.29), -0.41, 3.29
     - 12.91 (+0.35), +0.64, 4.85
   * - 4
     - 15.34 (+0.09), +0.54, 3.25
     - 11.92 (+0.19), +1.10, 4.49
     - 14.89 (+0.09), -0.39, 3.42
     - 11.73 (+0.18), +1.00, 5.03
   * - 5
     - 14.46 (+0.22), +0.74, 3.37
     - 11.05 (+0.32), +1.36, 4.65
     - 14.01 (+0.21), -0.34, 3.53
     - 10.87 (+0.32), +1.28, 5.17
   * - 6
     - 13.50 (+0.25), +0.97, 3.51
     - 10.10 (+0.36), +1.63, 4.84
     - 13.05 (+0.26), -0.26, 3.66
     - 9.93 (+0.37), +1.59, 5.35
   * - 7
     - 12.42 (+0.18), +1.23, 3.69
     - 9.03 (+0.30), +1.92, 5.07
     - 11.98 (+0.19), -0.17, 3.82
     - 8.87 (+0.32), +1.94, 5.56
   * - 8
     - 11.21 (-0.04), +1.53, 3.91
     - 7.81 (+0.08), +2.25, 5.37
     - 10.79 (-0.01), -0.03, 4.02
     - 7.69 (+0.13), +2.32, 5.83

S11 moves by at most 0.3 dB over the states in any corner: the highest in any
state is -9.7 dB (LB, fast) and -11.6 dB (HB, slow). The supply current changes
by under 0.001% over the states, and the on bases of each array stay within
0.03 mV of each other (operating points of the steps benches).

The rows of the project's own on the gain states are met at every corner, as
given below with their worst figures.

.. list-table::
   :header-rows: 1
   :widths: 36 16 24 24

   * - Row
     - Limit
     - Worst LB
     - Worst HB
   * - State error, states 1 to 8
     - <= 0.5 dB
     - 0.36 dB (slow)
     - 0.37 dB (slow)
   * - State error, 10 mismatch samples at typ
     - <= 0.5 dB
     - 0.43 dB (sample 8)
     - 0.37 dB (sample 10)
   * - Phase spread over the states
     - <= 5 deg
     - 2.25 deg (slow)
     - 2.91 deg (fast)
   * - Highest S11 in any state
     - <= -6 dB
     - -9.7 dB (fast)
     - -11.6 dB (slow)
   * - Highest NF in any state
     - <= 5.5 / 6 dB
     - 5.37 dB (slow, state 8)
     - 5.83 dB (slow, state 8)
   * - Supply current change over the states
     - <= 2%
     - 0.0000%
     - 0.0001%
   * - Output settling after a change between states 0 and 8
     - <= 20 ns
     - 5.1 ns (slow)
     - 6.7 ns (fast)

The NF rises by 0.95 to 1.42 dB (LB) and 0.81 to 1.31 dB (HB) from state 0
to state 8, through the partition noise of the steering. The HB path takes
more current in Q4 (Nx = 10) and a heavier primary load than the LB path to
keep its state 8 within the 6 dB limit at slow.

.. image:: figures/steps_lb_typ.png

.. image:: figures/steps_hb_typ.png

5.4 Gain change
---------------

The gain_change benches start from the operating point in state 0 with a
-40 dBm tone at band centre, switch to state 8 at 8 ns and back at 33 ns, and
time the output envelope (a one-period sliding DFT) until it stays within
0.1 dB of its settled amplitude. Steering holds the supply current constant,
so the supply current cannot show the change. Each steering line is a PMOS of
1 um a unit into 0.3 pF a unit, and the off level's divider holds about
0.6 kOhm behind 7.8 pF.

6. Electrical characteristics
=============================

The table gives each row of the specification and of the project's own
configuration with its worst figure over the corners typ, slow, slow_cold and
fast (``signoff/corners.limits.toml``), at gain state 0. Mismatch rows are 10
fixed-seed samples, at typical for the gain and at typical and fast for S11.
Stretch rows gate nothing. The rows on the gain states are in section 5.3.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 12 16 16

   * - Row
     - Limit
     - Worst
     - Corner
     - Source
     - Bench
   * - Gain at 28 GHz, LB
     - >= 12 dB
     - 15.7 dB
     - slow
     - extracted core
     - sp_lb
   * - Gain at 39 GHz, HB
     - >= 10 dB
     - 15.6 dB
     - slow
     - extracted core
     - sp_hb
   * - NF at 28 GHz, LB
     - <= 5.5 dB
     - 3.95 dB
     - slow
     - extracted core
     - sp_lb (.noise)
   * - NF at 39 GHz, HB
     - <= 6 dB
     - 4.51 dB
     - slow
     - extracted core
     - sp_hb (.noise)
   * - S11, 24.25 to 29.5 GHz, LB
     - <= -6 dB
     - -10.0 dB
     - fast
     - extracted core
     - sp_lb
   * - S11, 37 to 43.5 GHz, HB
     - <= -6 dB
     - -11.6 dB
     - slow
     - extracted core
     - sp_hb
   * - Rejection, LB path
     - >= 6 dB
     - 13.8 dB
     - fast
     - extracted core
     - sp_lb
   * - Rejection, HB path
     - >= 6 dB
     - 15.4 dB
     - slow
     - extracted core
     - sp_hb
   * - mu, 1 to 80 GHz, LB
     - > 1
     - 1.0001
     - every corner, at 1 GHz
     - extracted core
     - sp_lb
   * - mu, 1 to 80 GHz, HB
     - > 1
     - 1.0001
     - every corner, at 1 GHz
     - extracted core
     - sp_hb
   * - Supply power at typ, LB
     - <= 24 mW
     - 16.2 mW
     - typ
     - extracted core
     - function
   * - Supply power at typ, HB
     - <= 24 mW
     - 18.1 mW
     - typ
     - extracted core
     - function
   * - Transient gain margin, both modes
     - >= 0 dB
     - 3.27 dB
     - slow
     - extracted core
     - function
   * - Gain in mismatch, LB
     - >= 12 dB
     - 17.9 dB
     - typ, sample 5
     - extracted core
     - sp_lb
   * - Gain in mismatch, HB
     - >= 10 dB
     - 17.9 dB
     - typ, sample 6
     - extracted core
     - sp_hb
   * - Model gain error, LB
     - <= 1 dB
     - 0.33 dB
     - slow_cold
     - model
     - model
   * - Model gain error, HB
     - <= 1 dB
     - 0.31 dB
     - slow
     - model
     - model
   * - Input P1dB at 28 GHz (stretch)
     - >= -20 dBm
     - -20.5 dBm, missed
     - fast
     - extracted core
     - p1db_lb
   * - Input P1dB at 39 GHz (stretch)
     - >= -20 dBm
     - -21.3 dBm, missed
     - fast
     - extracted core
     - p1db_hb
   * - IIP3 at 28 GHz (stretch)
     - >= -10 dBm
     - -8.7 dBm
     - fast
     - model
     - model
   * - IIP3 at 39 GHz (stretch)
     - >= -10 dBm
     - -8.5 dBm
     - fast
     - model
     - model
   * - Settling after power-up (own)
     - <= 20 ns
     - 16.2 ns
     - typ
     - extracted core
     - function
   * - Settling after a band change (own)
     - <= 20 ns
     - 6.3 ns
     - slow_cold
     - extracted core
     - function
   * - Standby supply current (own)
     - <= 0.15 mA
     - 0.084 mA
     - fast
     - extracted core
     - codes
   * - Highest off-device VCE (own)
     - <= 1.6 V
     - 1.21 V
     - typ
     - extracted core
     - codes
   * - Largest reverse VEB (own)
     - <= 1.0 V
     - 0.74 V
     - fast
     - extracted core
     - codes
   * - vcc overshoot (own)
     - <= 50 mV
     - 34 mV
     - fast
     - extracted core
     - codes
   * - S11 in mismatch, LB (own)
     - <= -6 dB
     - -7.54 dB
     - fast, sample 5
     - extracted core
     - sp_lb
   * - S11 in mismatch, HB (own)
     - <= -6 dB
     - -11.4 dB
     - typ, sample 6
     - extracted core
     - sp_hb
   * - Decoder testbench failures (own)
     - <= 0
     - 0
     - no corner
     - RTL and gates
     - logic

The figures at every corner are given below, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - typ
     - slow
     - slow_cold
     - fast
   * - Gain LB / HB (dB)
     - 19.2 / 18.8
     - 15.7 / 15.6
     - 18.9 / 19.3
     - 20.8 / 20.1
   * - Gain peak LB / HB (GHz)
     - 27.8 / 41.0
     - 26.5 / 38.3
     - 27.0 / 39.5
     - 29.3 / 44.0
   * - NF LB / HB (dB)
     - 2.85 / 3.04
     - 3.95 / 4.51
     - 2.66 / 2.96
     - 1.98 / 1.94
   * - S11 LB / HB (dB)
     - -13.4 / -12.6
     - -16.1 / -11.6
     - -14.9 / -13.1
     - -10.0 / -14.7
   * - S22 LB / HB (dB)
     - -5.7 / -8.9
     - -4.3 / -6.4
     - -4.9 / -7.1
     - -3.4 / -5.7
   * - Rejection LB / HB (dB)
     - 21.9 / 17.9
     - 27.2 / 15.4
     - 27.1 / 17.2
     - 13.8 / 18.4
   * - Lowest mu' LB / HB, and where (GHz)
     - 1.19 at 1 / 1.16 at 68.8
     - 1.21 at 1 / 1.17 at 67.8
     - 1.21 at 1 / 1.16 at 67.5
     - 1.18 at 1 / 1.12 at 70.0
   * - Input P1dB LB / HB (dBm)
     - -20.1 / -19.0
     - -18.8 / -16.7
     - -20.0 / -20.2
     - -20.5 / -21.3
   * - Settling, power-up / band change (ns)
     - 16.2 / 5.4
     - 15.6 / 5.8
     - 15.8 / 6.3
     - 15.3 / 5.1

mu itself has its minimum at 1 GHz in every corner, where both ports are
almost lossless reactances, so the source-side mu' above gives the real
margin: 1.12 at 70 GHz in the HB path at fast. The P1dB benches of the CI
run ran past the 30 minutes a run then allowed at LB fast, HB slow_cold and
HB fast, with a staircase up to 0 dBm. The staircase now stops at -10 dBm
and the benches may take 60 minutes. LB at fast (-20.53 dBm), HB at
slow_cold (-20.24 dBm) and HB at fast (-21.33 dBm) come from one run each of
the cut staircase (``signoff sim``, commit b78061b).

S22 is the highest output match over the active band, and the gain peak is
the frequency of the highest S21 from 1 to 80 GHz (figures s22_max_db and
gain_peak_ghz of the sp benches, which no row reads). The LB output match
reaches -5.3 dB at slow, and no row of the specification limits it. The HB
gain peaks above its band at typ (44.5 GHz) and fast (48.3 GHz), and inside
it at slow (39.5 GHz).

7. Frequency response
=====================

S21, S11 and NF against frequency in each mode at every corner are plotted
below, from ``make figures`` (sp_lb and sp_hb at the four corners, extracted
core).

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
places each network's lossless poles and zero. ``make model BAND=lb
CORNER=slow`` prints one band and corner and plots the model over the
transistors. The model runs at gain state 0. Every figure below is from the
CI run (model, against the extracted core).

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - typ
     - slow
     - slow_cold
     - fast
   * - Gain LB, model / transistors (dB)
     - 18.92 / 19.24
     - 15.49 / 15.73
     - 18.53 / 18.86
     - 20.68 / 20.84
   * - Gain HB, model / transistors (dB)
     - 18.92 / 18.79
     - 15.87 / 15.55
     - 19.50 / 19.34
     - 20.12 / 20.11
   * - LB poles even / odd, zero (GHz)
     - 27.7 / 35.6, 42.4
     - 26.6 / 33.7, 39.8
     - 26.6 / 33.8, 40.0
     - 28.8 / 37.6, 45.7
   * - HB poles odd / even, zero (GHz)
     - 34.8 / 45.1, 30.5
     - 33.2 / 43.4, 28.2
     - 33.4 / 43.6, 28.5
     - 36.5 / 47.0, 32.9
   * - Notch depth LB / HB (dB)
     - 32.8 / 25.3
     - 31.1 / 27.4
     - 31.2 / 27.3
     - 35.5 / 19.3
   * - IIP3 LB / HB (dBm)
     - -7.7 / -6.9
     - -6.3 / -5.0
     - -7.9 / -7.0
     - -8.7 / -8.5
   * - NF LB, model / transistors (dB)
     - 2.86 / 2.85
     - 3.95 / 3.95
     - 2.66 / 2.66
     - 1.99 / 1.98
   * - NF HB, model / transistors (dB)
     - 3.03 / 3.04
     - 4.49 / 4.51
     - 2.95 / 2.96
     - 1.94 / 1.94
   * - NF error LB / HB (dB)
     - 0.008 / 0.013
     - 0.005 / 0.022
     - 0.005 / 0.010
     - 0.005 / 0.004

The HB network's Cp (24.7 fF at typ) is as large as the capacitance at its
secondary (25.2 fF, with Q4 of Nx = 10), so its odd pole lies below its even
pole. The poles are lossless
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

9. Drawn cells
==============

Each drawn cell is built by its Magic Tcl script in layout/, with npn13G2
from the kit's KLayout PCell, and is judged in its own configuration of kind
analog. Its plot is drawn from the built GDS by layout/gds_png.py. All four end SIGNOFF PASS with zero
DRC errors and an LVS match in the CI run. Each has one row measured on the
cell alone, in a bench with the die's ground network of section 3.1. In
lna_input and lna_split the capacitor plates are labelled vss_in and the one
substrate tap, on Metal1 only, vss.

.. list-table::
   :header-rows: 1
   :widths: 16 18 30 12 12 12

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

.. image:: figures/layout_lna_input.png

.. image:: figures/layout_lna_split.png

.. image:: figures/layout_band_switch.png

.. image:: figures/layout_bias_mirror.png

``make pex`` prints the typical sp figures of the extracted core beside the
schematic's. In its run on a fresh clone of commit b5bf69b, extraction moved
the LB gain by +0.50 dB, the HB gain by -0.82 dB, the LB rejection by
+2.4 dB, the HB rejection by -1.9 dB, the LB S11 by -0.96 dB, the HB S11 by
-1.8 dB and each NF by at most +0.21 dB.

10. Start-up and band change
============================

The function bench ramps vcc from 0 in 5 ns through 0.5 nH, holds a -40 dBm
tone at 28 GHz in low-band mode, changes band at 33 ns and holds a 39 GHz
tone. The supply current settles within 2% at most 16.2 ns after the ramp
(typ) and 6.3 ns after the band change (slow_cold), against a budget of 20 ns,
and each window opens 22 ns after its event. Start-up takes longer than
before the gain steps (8.7 ns), as the off levels and the steering bases'
bypasses charge through their dividers and switches. The plot is from ``make figures`` at
typical. The waveforms of the function, codes and gain_change benches of the
CI run were read at typ and slow_cold, and each window opens after the supply
current and the outputs have settled. The P1dB waveforms of this run were not
read.

.. image:: figures/startup_typ.png

11. Limits of the design
========================

- The input P1dB misses the stretch row's -20 dBm in both bands, by at most
  0.53 dB (LB, fast, -20.53 dBm) and 1.33 dB (HB, fast, -21.33 dBm).
  The LB figure was -36.7 dBm in the first circuit, -21.3 dBm after the gain
  was brought to its budget, -20.9 dBm with the drawn core, -21.2 dBm with
  the die's ground, and -20.5 dBm with the steering arrays at state 0. More
  current in the LB Q4 (Nx = 8, one run each at fast and slow_cold on commit
  b5bf69b's netlists) read -21.1 and -20.5 dBm, worse as the gain rose, and
  was not adopted. The
  HB path met -20 dBm (-19.7 dBm at worst) until its Q4 grew to Nx = 10 for
  the NF of state 8. The output stage compresses at a fixed swing, so more
  P1dB needs less gain or more current in the cascode. Both stand as rows of
  the project's own on signoff/pending. The model's IIP3 meets -10 dBm at
  every corner (-8.7 dBm at worst, LB, fast).
- The model runs at gain state 0. Its steering equation and partition noise
  are not built yet, so the states' figures come from the transistors only.
- The model's IIP3 is quasi-static and leaves out the output swing.
- The cascode cells, with their steering arrays, and the coils are not
  drawn. The decoder has not been through the OpenROAD flow. The coils are lumped with a
  fixed series resistance, so their DC resistance in the model is the RF one.
  The Q4 replicas carry six times that resistance to match.
- The replica base resistor of Q1 was sized for a 1 nH Lsh. With 1.3 nH,
  under 0.1 mV of base drop is not tracked.
- mu approaches 1 below 10 GHz at every corner (1.0001 at worst), where both
  ports are nearly lossless reactances.
- The LB S11 spreads in mismatch to -7.5 dB over the 10 samples at fast
  (nominal -10.0 dB, CI run; -7.7 dB before the gain steps), which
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
- The lowest VCE of Q1 or Q4 over the tone's swing is 0.397 V at slow_cold
  (function bench), at the 0.4 V edge of the range the kit's HBT model was
  fitted over, so the slow_cold figures rest partly on extrapolation. The
  steering units' lower current density gives Q4 about 50 mV more than the
  single Q5 did.
- The drawn bias_mirror's three switches are single 20 um fingers, above the
  10 um a finger that the kit's PCell draws. They are DRC clean and LVS
  matched, and stand on signoff/pending until the cell is redrawn.
- The crossings (doc/crossings.rst) were run outside CI with the die's
  ground network, on commit 36ba68e, before the gain steps, and met every
  row. They were not run again with the steering arrays. DRC density and antenna rules, electromigration and wire resistance of
  the drawn cells (band_switch excepted) were not checked.

12. Sign-off status
===================

The CI run ended with signoff/erraband.toml at SIGNOFF FAIL, for three
reasons: three of its P1dB runs passed the 30 minutes then allowed a run,
the P1dB misses were not yet on signoff/pending, and the first gain-state
fault was not caught (doc/failures.rst section 24). Every other row was met
as tabulated above, and the four drawn cells' configurations ended SIGNOFF
PASS. Each of the three was then mended (a shorter P1dB staircase and 60
minutes a run, the pending rows, a new fault checked at typ and fast).
``signoff run --release`` was last run on commit b427092, before the ground
pins and the gain steps, and was not run again.

The planted faults are listed below with the row that catches each.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Fault
     - Caught by
   * - emitter_coil_decade (Q1's emitter coil ten times too large)
     - s11_lb (-2.5 dB at fast in the CI run)
   * - secondary_reversed (the LB secondary wound the other way)
     - model_lb
   * - emitter_return_lb (Q1's emitter coil returned to vss_lb)
     - s11_lb_mismatch at fast
   * - thermometer_off_by_one (the decoder's compare one group late)
     - logic (240 failures on the RTL and the gates)
   * - dump_unit_on_output (one LB dump-side unit wired to the output)
     - state_error_lb (0.77 dB at typ in a check run)
   * - band_switch_enable_short (layout, in band_switch's configuration)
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
       Q5 of each band being an array of 32 units.
     - Array tapering needs gain steps that leave the input match and the
       phase alone, which steering after Q4 does.
   * - The control logic is the kit's standard cells on vcc.
     - The kit characterises them from 1.35 to 1.65 V, the range of vcc, so
       no second supply or level shifter is needed.
