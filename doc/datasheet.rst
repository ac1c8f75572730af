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
IP draws about 15.4 mW at typical in either band. Each stage returns its
current to a ground pin of its own, and every figure below assumes the die's
ground network of section 3.1 between those pins and the reference.

Unless a table says otherwise, figures come from ``bash .ci/run`` on a clean
clone of commit 73c221f on 2026-12-22, written "the CI run" below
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
this network and the extracted core, S12 reaches -21.1 dB at 80 GHz and
lies between -57.3 and -52.6 dB at the band centres (CI run, every corner).
The schematic netlists with the same network stay below -75 dB (sp_lb at
typ, one run on 2026-12-22), and tying vss straight to the reference moved
S12 by 1 dB (sp_lb at typ, extracted core, one run on 2026-12-22), so
the reverse path lies in the extracted cells' parasitics rather than in the
substrate's bump. S12 was read from the runs' Touchstone files and is not a
row. mu stays above 1 from 1 to 80 GHz in
both modes, and a slip that returns Q1's emitter to vss_lb is caught by the
S11 rows (section 11).

4. Band codes
=============

The band pins select the mode as shown below. Every code is safe: the
highest collector-emitter voltage of an off HBT is 1.21 V (row
off_device_vce, codes bench, operating point in each code).

.. list-table::
   :header-rows: 1
   :widths: 12 12 40 36

   * - band_lb
     - band_hb
     - Mode
     - Supply current (typ, codes bench)
   * - 1
     - 0
     - Low band: Q2 and the LB cascode on
     - 10.2 mA
   * - 0
     - 1
     - High band: Q3 and the HB cascode on
     - 10.2 mA
   * - 0
     - 0
     - Standby: Q1's replica off, both split bases high
     - 0.083 mA
   * - 1
     - 1
     - Both paths on, each with about half of Q1's current
     - 14.9 mA

5. Electrical characteristics
=============================

The table gives each row of the specification and of the project's own
configuration with its worst figure over the corners typ, slow, slow_cold and
fast (``signoff/corners.limits.toml``). Mismatch rows are 10 fixed-seed
samples, at typical for the gain and at typical and fast for S11. Stretch
rows gate nothing.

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
     - 18.5 dB
     - slow
     - extracted core
     - sp_lb
   * - Gain at 39 GHz, HB
     - >= 10 dB
     - 15.0 dB
     - slow
     - extracted core
     - sp_hb
   * - NF at 28 GHz, LB
     - <= 5.5 dB
     - 3.87 dB
     - slow
     - extracted core
     - sp_lb (.noise)
   * - NF at 39 GHz, HB
     - <= 6 dB
     - 4.56 dB
     - slow
     - extracted core
     - sp_hb (.noise)
   * - S11, 24.25 to 29.5 GHz, LB
     - <= -6 dB
     - -9.94 dB
     - fast
     - extracted core
     - sp_lb
   * - S11, 37 to 43.5 GHz, HB
     - <= -6 dB
     - -11.4 dB
     - slow
     - extracted core
     - sp_hb
   * - Rejection, LB path
     - >= 6 dB
     - 11.4 dB
     - fast
     - extracted core
     - sp_lb
   * - Rejection, HB path
     - >= 6 dB
     - 11.4 dB
     - slow
     - extracted core
     - sp_hb
   * - mu, 1 to 80 GHz, LB
     - > 1
     - 1.0003
     - typ
     - extracted core
     - sp_lb
   * - mu, 1 to 80 GHz, HB
     - > 1
     - 1.0001
     - fast
     - extracted core
     - sp_hb
   * - Supply power at typ, LB
     - <= 24 mW
     - 15.4 mW
     - typ
     - extracted core
     - function
   * - Supply power at typ, HB
     - <= 24 mW
     - 15.3 mW
     - typ
     - extracted core
     - function
   * - Transient gain margin, both modes
     - >= 0 dB
     - 4.75 dB
     - slow
     - extracted core
     - function
   * - Gain in mismatch, LB
     - >= 12 dB
     - 20.2 dB
     - typ, sample 2
     - extracted core
     - sp_lb
   * - Gain in mismatch, HB
     - >= 10 dB
     - 16.5 dB
     - typ, sample 10
     - extracted core
     - sp_hb
   * - Model gain error, LB
     - <= 1 dB
     - 0.27 dB
     - slow_cold
     - model
     - model
   * - Model gain error, HB
     - <= 1 dB
     - 0.27 dB
     - fast
     - model
     - model
   * - Input P1dB at 28 GHz (stretch)
     - >= -20 dBm
     - -21.2 dBm, missed
     - slow_cold
     - extracted core
     - p1db_lb
   * - Input P1dB at 39 GHz (stretch)
     - >= -20 dBm
     - -19.7 dBm
     - slow_cold
     - extracted core
     - p1db_hb
   * - IIP3 at 28 GHz (stretch)
     - >= -10 dBm
     - -9.3 dBm
     - fast
     - model
     - model
   * - IIP3 at 39 GHz (stretch)
     - >= -10 dBm
     - -9.2 dBm
     - fast
     - model
     - model
   * - Settling after power-up (own)
     - <= 20 ns
     - 8.7 ns
     - slow_cold
     - extracted core
     - function
   * - Settling after a band change (own)
     - <= 20 ns
     - 5.6 ns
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
   * - vcc overshoot (own)
     - <= 50 mV
     - 26 mV
     - fast
     - extracted core
     - codes
   * - S11 in mismatch, LB (own)
     - <= -6 dB
     - -7.69 dB
     - fast, sample 2
     - extracted core
     - sp_lb
   * - S11 in mismatch, HB (own)
     - <= -6 dB
     - -11.4 dB
     - typ, sample 8
     - extracted core
     - sp_hb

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
     - 21.3 / 17.2
     - 18.5 / 15.0
     - 21.1 / 17.9
     - 22.6 / 18.2
   * - Gain peak LB / HB (GHz)
     - 28.0 / 44.5
     - 26.5 / 39.5
     - 27.0 / 42.3
     - 29.5 / 48.3
   * - NF LB / HB (dB)
     - 2.82 / 3.10
     - 3.87 / 4.56
     - 2.63 / 3.00
     - 1.97 / 2.00
   * - S11 LB / HB (dB)
     - -13.3 / -12.5
     - -16.1 / -11.4
     - -14.8 / -12.9
     - -9.9 / -13.7
   * - S22 LB / HB (dB)
     - -6.3 / -11.2
     - -5.3 / -9.2
     - -5.4 / -9.0
     - -8.1 / -13.4
   * - Rejection LB / HB (dB)
     - 18.8 / 12.6
     - 23.9 / 11.4
     - 23.6 / 12.4
     - 11.4 / 12.3
   * - Input P1dB LB / HB (dBm)
     - -20.0 / -17.5
     - -18.9 / -16.7
     - -21.2 / -19.7
     - -20.7 / -19.2
   * - Settling, power-up / band change (ns)
     - 6.6 / 4.7
     - 8.2 / 5.3
     - 8.7 / 5.6
     - 5.3 / 4.1

S22 is the highest output match over the active band, and the gain peak is
the frequency of the highest S21 from 1 to 80 GHz (figures s22_max_db and
gain_peak_ghz of the sp benches, which no row reads). The LB output match
reaches -5.3 dB at slow, and no row of the specification limits it. The HB
gain peaks above its band at typ (44.5 GHz) and fast (48.3 GHz), and inside
it at slow (39.5 GHz).

6. Frequency response
=====================

S21, S11 and NF against frequency in each mode at every corner are plotted
below, from ``make figures`` (sp_lb and sp_hb at the four corners, extracted
core).

.. image:: figures/sp_lb_corners.png

.. image:: figures/sp_hb_corners.png

7. Model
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
transistors. Every figure below is from the CI run (model, against the
extracted core).

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - typ
     - slow
     - slow_cold
     - fast
   * - Gain LB, model / transistors (dB)
     - 21.06 / 21.27
     - 18.36 / 18.55
     - 20.81 / 21.07
     - 22.57 / 22.64
   * - Gain HB, model / transistors (dB)
     - 17.39 / 17.23
     - 15.12 / 15.01
     - 17.99 / 17.90
     - 18.47 / 18.20
   * - LB poles even / odd, zero (GHz)
     - 27.8 / 35.3, 41.7
     - 26.5 / 33.4, 39.5
     - 26.7 / 33.6, 39.6
     - 29.0 / 37.3, 44.5
   * - HB poles odd / even, zero (GHz)
     - 34.8 / 49.3, 29.8
     - 33.2 / 46.5, 28.1
     - 33.5 / 47.7, 28.2
     - 36.5 / 51.7, 31.9
   * - Notch depth LB / HB (dB)
     - 31.9 / 20.1
     - 31.3 / 26.1
     - 30.8 / 24.1
     - 33.7 / 16.3
   * - IIP3 LB / HB (dBm)
     - -8.0 / -8.1
     - -6.3 / -6.5
     - -7.9 / -8.3
     - -9.3 / -9.2
   * - NF LB, model / transistors (dB)
     - 2.82 / 2.82
     - 3.88 / 3.87
     - 2.64 / 2.63
     - 1.97 / 1.97
   * - NF HB, model / transistors (dB)
     - 3.09 / 3.10
     - 4.54 / 4.56
     - 2.99 / 3.00
     - 2.00 / 2.00
   * - NF error LB / HB (dB)
     - 0.007 / 0.011
     - 0.005 / 0.011
     - 0.004 / 0.007
     - 0.005 / 0.004

The HB network's Cp (26 fF) exceeds the capacitance at its secondary
(19 fF), so its odd pole lies below its even pole. The poles are lossless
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

8. Drawn cells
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
schematic's. In its run on the circuit of commit 73c221f, extraction moved
the LB gain by +0.45 dB, the HB gain by -0.98 dB, the LB rejection by
+2.3 dB, the HB rejection by -1.9 dB, the LB S11 by -0.84 dB, the HB S11 by
-1.4 dB and each NF by at most +0.2 dB.

9. Start-up and band change
===========================

The function bench ramps vcc from 0 in 5 ns through 0.5 nH, holds a -40 dBm
tone at 28 GHz in low-band mode, changes band at 33 ns and holds a 39 GHz
tone. The supply current settles within 2% at most 8.7 ns after the ramp and
5.6 ns after the band change (slow_cold), against a budget of 20 ns, and each
window opens 22 ns after its event. The plot is from ``make figures`` at
typical. The waveforms of the function, codes and P1dB benches of the CI run
were read at typ and slow_cold, and each window opens after the supply
current and the outputs have settled.

.. image:: figures/startup_typ.png

10. Limits of the design
========================

- The input P1dB misses the stretch row's -20 dBm in the low band at
  slow_cold (-21.2 dBm) and fast (-20.7 dBm). It was -36.7 dBm in the first
  circuit, -21.3 dBm after the gain was brought to its budget, -20.9 dBm with
  the drawn core, and -21.2 dBm with the die's ground and the split supply.
  The output stage compresses at a fixed swing, so more P1dB needs less gain
  or more current in the cascode. The model's IIP3 now meets -10 dBm at every
  corner (-9.3 dBm at worst, LB, fast).
- The model's IIP3 is quasi-static and leaves out the output swing.
- The cascode cells and the coils are not drawn. The coils are lumped with a
  fixed series resistance, so their DC resistance in the model is the RF one.
  The Q4 replicas carry six times that resistance to match.
- The replica base resistor of Q1 was sized for a 1 nH Lsh. With 1.3 nH,
  under 0.1 mV of base drop is not tracked.
- mu approaches 1 below 10 GHz at every corner (1.0001 at worst), where both
  ports are nearly lossless reactances.
- The LB S11 spreads in mismatch, from -17.7 to -9.5 dB over the 10 samples
  at typ and from -12.9 to -7.7 dB at fast (nominal -13.3 and -9.9 dB), which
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
- The feeds of the split supply cost 9 mV of the LB Q4's VCE, whose lowest
  value over the tone's swing is 0.346 V at slow_cold, below the 0.4 V edge of the range the kit's HBT model
  was fitted over. The slow_cold figures rest partly on extrapolation.
- The crossings (doc/crossings.rst) were run outside CI with the die's
  ground network, on commit 36ba68e, and met every row. DRC density and antenna rules, electromigration and wire resistance of
  the drawn cells (band_switch excepted) were not checked.

11. Sign-off status
===================

In the CI run every configuration ended SIGNOFF PASS, with signoff/pending
empty. The clone had no locked limits beside it, so the lock check read N/A
there. In the work tree ``signoff lock`` compared the copies and found them
equal. ``signoff run --release`` was last run on commit b427092, before the
ground pins, and was not run again on this circuit. The stretch miss of
section 10 is printed and gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Configuration
     - Result
   * - signoff/erraband.toml
     - SIGNOFF PASS: spec 25 of 25 items, faults 3 of 3
       (emitter_coil_decade caught by s11_lb, secondary_reversed by
       model_lb, emitter_return_lb by s11_lb_mismatch)
   * - signoff/lna_input.toml
     - SIGNOFF PASS: DRC, LVS, pex, own row
   * - signoff/lna_split.toml
     - SIGNOFF PASS: DRC, LVS, pex, own row
   * - signoff/band_switch.toml
     - SIGNOFF PASS: DRC, LVS, pex, own row, fault enable_short
       caught by LVS
   * - signoff/bias_mirror.toml
     - SIGNOFF PASS: DRC, LVS, pex, own row

The ground fault returns Q1's emitter coil to vss_lb. It moves the LB S11 at
fast to -6.0 dB and four of the ten mismatch samples at fast past -6 dB.
With one vcc net the same slip had put mu_lb at 0.48, but the split supply
leaves mu above 1 with it.

12. Changes from the published design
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
