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
each stack of two HBTs runs from 1.5 V (1.35 to 1.65 V, -40 to 85 C). The
IP draws about 15.4 mW at typical in either band.

Unless a table says otherwise, figures come from the CI run of commit
1bb6cb9 on 2026-12-22 (``signoff run signoff/erraband.toml`` inside
``make check``), with the four drawn cells (lna_input, lna_split,
band_switch, bias_mirror) simulated from their extracted layouts and the two
cascode cells and the coils from the schematic. This source is written
"extracted core" below. signoff labels these rows "met on the schematic",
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
    band_lb, band_hb --[band_switch]--> en_lb, en_hb, replica sources on and off
    iref --[bias_mirror]--> vb1, vb4_lb, vb4_hb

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
   * - iref
     - in
     - Reference current, 100 uA into the pin, which sits at one VBE
       (0.66 to 0.81 V over the corners)
   * - vcc
     - supply
     - 1.5 V (1.35 to 1.65 V)
   * - gnd
     - supply
     - Ground and substrate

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
     - 15.0 mA

5. Electrical characteristics
=============================

The table gives each row of the specification and of the project's own
configuration with its worst figure over the corners typ, slow, slow_cold and
fast (``signoff/corners.limits.toml``). Mismatch rows are 10 fixed-seed
samples at typical. Stretch rows gate nothing.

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
     - 18.6 dB
     - slow
     - extracted core
     - sp_lb
   * - Gain at 39 GHz, HB
     - >= 10 dB
     - 15.5 dB
     - slow
     - extracted core
     - sp_hb
   * - NF at 28 GHz, LB
     - <= 5.5 dB
     - 3.86 dB
     - slow
     - extracted core
     - sp_lb (.noise)
   * - NF at 39 GHz, HB
     - <= 6 dB
     - 4.49 dB
     - slow
     - extracted core
     - sp_hb (.noise)
   * - S11, 24.25 to 29.5 GHz, LB
     - <= -6 dB
     - -9.16 dB
     - fast
     - extracted core
     - sp_lb
   * - S11, 37 to 43.5 GHz, HB
     - <= -6 dB
     - -10.3 dB
     - slow
     - extracted core
     - sp_hb
   * - Rejection, LB path
     - >= 6 dB
     - 10.7 dB
     - fast
     - extracted core
     - sp_lb
   * - Rejection, HB path
     - >= 6 dB
     - 11.3 dB
     - slow
     - extracted core
     - sp_hb
   * - mu, 1 to 80 GHz, LB
     - > 1
     - 1.0002
     - fast
     - extracted core
     - sp_lb
   * - mu, 1 to 80 GHz, HB
     - > 1
     - 1.0001
     - typ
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
     - 15.4 mW
     - typ
     - extracted core
     - function
   * - Transient gain margin, both modes
     - >= 0 dB
     - 5.2 dB
     - slow
     - extracted core
     - function
   * - Gain in mismatch, LB
     - >= 12 dB
     - 20.3 dB
     - typ, sample 2
     - extracted core
     - sp_lb
   * - Gain in mismatch, HB
     - >= 10 dB
     - 16.6 dB
     - typ, sample 7
     - extracted core
     - sp_hb
   * - Model gain error, LB
     - <= 1 dB
     - 0.11 dB
     - fast
     - model
     - model
   * - Model gain error, HB
     - <= 1 dB
     - 0.09 dB
     - fast
     - model
     - model
   * - Input P1dB at 28 GHz (stretch)
     - >= -20 dBm
     - -20.9 dBm, missed
     - slow_cold
     - extracted core
     - p1db_lb
   * - Input P1dB at 39 GHz (stretch)
     - >= -20 dBm
     - -20.0 dBm
     - slow_cold
     - extracted core
     - p1db_hb
   * - IIP3 at 28 GHz (stretch)
     - >= -10 dBm
     - -10.3 dBm, missed
     - fast
     - model
     - model
   * - IIP3 at 39 GHz (stretch)
     - >= -10 dBm
     - -8.8 dBm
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
     - 27 mV
     - fast
     - extracted core
     - codes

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
     - 21.3 / 17.9
     - 18.6 / 15.5
     - 21.1 / 18.4
     - 22.7 / 18.9
   * - NF LB / HB (dB)
     - 2.81 / 3.05
     - 3.86 / 4.49
     - 2.62 / 2.96
     - 1.96 / 1.97
   * - S11 LB / HB (dB)
     - -12.5 / -11.2
     - -14.8 / -10.3
     - -13.9 / -11.6
     - -9.2 / -12.9
   * - Rejection LB / HB (dB)
     - 18.3 / 12.5
     - 24.0 / 11.3
     - 23.6 / 12.4
     - 10.7 / 12.2
   * - Input P1dB LB / HB (dBm)
     - -19.7 / -17.9
     - -18.6 / -17.0
     - -20.9 / -20.0
     - -20.2 / -19.7
   * - Settling, power-up / band change (ns)
     - 6.7 / 4.7
     - 8.2 / 5.3
     - 8.7 / 5.6
     - 5.4 / 4.1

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
coil resistance and the secondary's bypassed cold end. The model then
cascades gain node by node, noise by Friis and third-order intercepts, and
places each network's lossless poles and zero. ``make model BAND=lb
CORNER=slow`` prints one band and corner and plots the model over the
transistors. The gain, pole, notch and IIP3 rows below are from the CI run of
commit 1bb6cb9. The NF rows are from the noise cascade of commit b348642,
run as ``signoff sim signoff/erraband.toml model --corner CORNER`` once at
each corner on 2026-12-22 (extracted core). Its gain and IIP3 figures equal
those of the CI run to the digits shown.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - typ
     - slow
     - slow_cold
     - fast
   * - Gain LB, model / transistors (dB)
     - 21.36 / 21.27
     - 18.64 / 18.62
     - 21.10 / 21.06
     - 22.85 / 22.74
   * - Gain HB, model / transistors (dB)
     - 17.82 / 17.86
     - 15.45 / 15.45
     - 18.37 / 18.40
     - 18.99 / 18.90
   * - LB poles even / odd, zero (GHz)
     - 27.8 / 35.3, 41.7
     - 26.6 / 33.5, 39.7
     - 26.7 / 33.6, 39.7
     - 29.1 / 37.1, 44.2
   * - HB poles odd / even, zero (GHz)
     - 34.9 / 49.7, 29.6
     - 33.5 / 47.2, 28.2
     - 33.7 / 48.2, 28.2
     - 36.6 / 52.0, 31.3
   * - Notch depth LB / HB (dB)
     - 32.0 / 20.5
     - 31.5 / 25.0
     - 31.1 / 23.7
     - 33.5 / 18.0
   * - IIP3 LB / HB (dBm)
     - -8.6 / -7.8
     - -6.6 / -6.2
     - -8.4 / -8.1
     - -10.3 / -8.8
   * - NF LB, model / transistors (dB)
     - 2.81 / 2.81
     - 3.86 / 3.86
     - 2.62 / 2.62
     - 1.96 / 1.96
   * - NF HB, model / transistors (dB)
     - 3.05 / 3.05
     - 4.49 / 4.49
     - 2.96 / 2.96
     - 1.97 / 1.97
   * - NF error LB / HB (dB)
     - 0.0001 / 0.0010
     - 0.0010 / 0.0035
     - 0.0002 / 0.0004
     - 0.0004 / 0.0005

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
read 0.2 to 1.4 dB high (CI run of commit 1bb6cb9). Both stages take their noise from .noise runs of
the transistors, so the NF error checks the split and the cascade rather than
a noise model of the devices. The model prints it as nf_error_lb_db and
nf_error_hb_db beside the gain errors.

8. Drawn cells
==============

Each drawn cell is built by its Magic Tcl script in layout/, with npn13G2
from the kit's KLayout PCell, and is judged in its own configuration of kind
analog. Its plot is drawn from the built GDS by layout/gds_png.py. All four end SIGNOFF PASS with zero DRC errors and an LVS match, in
the same CI run. Each has one row measured on the cell alone.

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
     - 6.50
     - slow
   * - lna_split
     - 112.3 x 37.7 um
     - Off-path output at 39 GHz
     - <= -35 dB
     - -42.8 dB
     - slow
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
schematic's. In its run on 2026-12-22 the HB gain fell by 0.7 dB and the HB
rejection by 1.5 dB, the LB rejection rose by 1.6 dB, and every other figure
moved by less than 0.25 dB.

9. Start-up and band change
===========================

The function bench ramps vcc from 0 in 5 ns through 0.5 nH, holds a -40 dBm
tone at 28 GHz in low-band mode, changes band at 33 ns and holds a 39 GHz
tone. The supply current settles within 2% at most 8.7 ns after the ramp and
5.6 ns after the band change (slow_cold), against a budget of 20 ns, and each
window opens 22 ns after its event. The plot is from ``make figures`` at
typical.

.. image:: figures/startup_typ.png

10. Limits of the design
========================

- The input P1dB misses the stretch row's -20 dBm in the low band at
  slow_cold (-20.9 dBm) and fast (-20.2 dBm). It was -36.7 dBm in the first
  circuit, -21.3 dBm after the gain was brought to its budget, and -20.9 dBm
  with the drawn core. The output stage compresses at a fixed swing, so more
  P1dB needs less gain or more current in the cascode. The model's IIP3 misses
  -10 dBm in the low band at fast (-10.3 dBm).
- The model's IIP3 is quasi-static and leaves out the output swing.
- The cascode cells and the coils are not drawn. The coils are lumped with a
  fixed series resistance, so their DC resistance in the model is the RF one.
  The Q4 replicas carry six times that resistance to match.
- The replica base resistor of Q1 was sized for a 1 nH Lsh. With 1.3 nH,
  under 0.1 mV of base drop is not tracked.
- mu approaches 1 below 10 GHz at every corner (1.0001 at worst), where both
  ports are nearly lossless reactances.
- Mismatch is run at typical only, and its rows hold the gain. The LB S11
  spreads from -16.3 to -9.0 dB over the 10 samples at typ (nominal
  -12.5 dB) and from -11.9 to -7.1 dB at fast (nominal -9.2 dB), still
  inside the -6 dB limit. Both spreads were read from ``signoff sim
  signoff/erraband.toml sp_lb`` on 2026-12-22. The cause was not traced.
  Q1's current, set by a one-emitter replica against Q1's eight, is the
  likely one.
- The crossings (doc/crossings.rst) were run once outside CI and met every
  row. DRC density and antenna rules, electromigration and wire resistance of
  the drawn cells (band_switch excepted) were not checked.

11. Sign-off status
===================

``signoff run --release`` was run once on each configuration on 2026-12-22,
on commit b427092, whose circuit is that of the CI run above. Every run
ended SIGNOFF PASS, with the lock compared against the locked limits, so no
row stands open at release. The two stretch misses of section 10 are printed
by these runs and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Configuration
     - Result
   * - signoff/erraband.toml
     - SIGNOFF PASS: spec 23 of 23 items, faults 2 of 2 (emitter_coil_decade
       caught by s11_lb, secondary_reversed by model_lb), lock 2 of 2
   * - signoff/lna_input.toml
     - SIGNOFF PASS: DRC, LVS, pex, own row, lock
   * - signoff/lna_split.toml
     - SIGNOFF PASS: DRC, LVS, pex, own row, lock
   * - signoff/band_switch.toml
     - SIGNOFF PASS: DRC, LVS, pex, own row, lock, fault enable_short
       caught by LVS
   * - signoff/bias_mirror.toml
     - SIGNOFF PASS: DRC, LVS, pex, own row, lock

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
