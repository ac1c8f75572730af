=============
Design review
=============

1. Findings on the plan
=======================

The plan was read against the specification before any circuit was drawn,
working concrete cases at the worst corner. The findings below were fixed in the
plan before the first circuit was built. Each names the run or test that shows
the fix holding in this repository.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A beta helper stacked on the reference HBT lifts the iref pin to two
       VBE, 1.60 V at typ and 1.76 V at slow_cold, above vcc. An ideal bench
       source would hide it.
     - High
     - Plain diode-connected replicas, so iref sits at one VBE. Every bench
       feeds iref through a PMOS mirror of kit devices.
     - function bench, ``iref_v`` at every corner
   * - R2
     - Shorting a bias output to gnd while its source is still on draws beta
       times the reference, 8 to 13 mA, about 30 mW a mode.
     - High
     - The off branch's source is switched off and the replica node is pulled
       low behind its rppd feed.
     - rows power_lb and power_hb; codes bench, ``supply_00_ma`` to
       ``supply_01_ma``
   * - R3
     - A helper driving the secondary bypass forms a loop with about 1 degree
       of phase margin, which rings at every power-up and band change and which
       neither .sp nor mu can see.
     - Medium
     - No helper, so the bias has no loop.
     - function bench, ``switch_ns``
   * - R4
     - At the slow corner fT falls from about 233 to 179 GHz and the larger
       capacitance detunes the networks, leaving about 10 dB of LB gain.
     - High
     - Networks centred with the slow corner's capacitance and a gain budget
       with 5.5 dB between typical and worst.
     - row gain_lb at slow
   * - R5
     - With Q = 10 coils the bridge's own Q is 3 to 5, so each zero is only a
       shallow notch. A lossless first cut peaked 7 dB off the LB centre.
     - High
     - Even pole in the band, zero in the other band, smaller coupling for the
       HB network, rejection budgeted over the whole path.
     - rows rejection_lb and rejection_hb
   * - R6
     - A ladder with a shunt capacitor next to Q1 cannot cancel Q1's Miller
       capacitance. Worst S11 is -3.6 dB lossless.
     - High
     - The second shunt element is a coil at Q1's base that resonates this
       capacitance and carries the bias.
     - rows s11_lb, s11_hb, nf_lb and nf_hb at fast and slow_cold
   * - R7
     - A 2 kOhm base feed outside the mirror starves Q1 to 72% of its current
       at typ and 61% at slow.
     - Medium
     - Bias through the base coil, and a base resistor in the replica scaled
       by the current ratio.
     - function bench, ``ic_q1_ma`` at every corner
   * - R8
     - The headroom table took VBE 30 to 60 mV too high. Q1 and Q4 actually
       sit near VCE = 0.42 V at slow_cold, at the edge of the model's fitted
       range.
     - Medium
     - Table corrected, common-base base drop held under 5 mV, slow_cold
       results stated as partly extrapolated.
     - function bench, ``vce_min_v`` at every corner
   * - R9
     - At 1.65 V an off common-base device sees about 1.63 V, above BVCEO and
       the model's 1.6 V. A load step into the supply adds about 35 mV.
     - Low
     - Off bases held low through at most 2 kOhm and bypassed, supply
       decoupling damped.
     - codes bench, ``vce_off_max_v`` and ``vcc_peak_v``; row off_device_vce
   * - R10
     - A noisy 50 Ohm load in the noise run adds about 0.1 dB to NF.
     - Low
     - Source and load silent in the run, the source's noise added at 290 K.
     - reader test against a matched 6 dB pad (NF 6.0 dB)

2. Findings on the first circuit
================================

The first whole circuit was simulated at every corner on its schematic and its
netlists and waveforms were read against the plan. The findings below are not
yet repaired in the circuit, except where the last column says otherwise. Rows
that they affect stay in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 55 40

   * - No.
     - Failing case
     - State
   * - R11
     - Damped decoupling leaves about 10 Ohm at RF on vcc, shared by Lp and Lo,
       which closes a loop near unity gain through Q4.
     - Open. mu stays above 1 at every corner on the schematic.
   * - R12
     - The function bench read its LB window during start-up (4.7 mW against
       a settled 15.8 mW).
     - Bench repaired: 5 ns supply ramp, windows opened 22 ns after the ramp
       and the band change, ``startup_ns`` and ``switch_ns`` printed, and a
       window that opens before the supply current has settled voids the run.
   * - R13
     - Gain of about 36 dB (LB) and 31 dB (HB) at typ, far above the budget,
       leaves an input P1dB near -32.5 dBm.
     - Open. Stretch rows ip1db_lb and ip1db_hb print the figure.
   * - R14
     - The off cascode's mid node floated and was pumped below gnd at a band
       change, putting 1.86 V across Q5.
     - Partly repaired: 10 kOhm holds the node at gnd. The off Q5 then sees
       the whole supply, so row off_device_vce stays pending at fast.
   * - R15
     - No row read the codes bench, so CI never printed its figures.
     - Repaired: row off_device_vce of the project's own.
   * - R16
     - mu reads 1.0002 at 1 GHz, where both ports are nearly lossless.
     - Accepted. The row is mu above 1, and the 1.2 budget applies from 10 to
       60 GHz.
   * - R17
     - The bias settling is set by the PMOS mirror's gate and the rppd feeds.
       The reference HBT uses Nx = 12, outside the model's range.
     - Open.
   * - R18
     - The HB gain budget was inconsistent with the corner spread.
     - Open, together with R13.
   * - R19
     - A 1 ns supply ramp overshoots vcc by about 120 mV.
     - Benches repaired: 5 ns ramp.
   * - R20
     - In standby both split bases are low and Q2 and Q3 see the whole
       supply.
     - Open. Row off_device_vce stays pending at fast.
   * - R21
     - Off-device voltages read from a short transient are low by about
       0.3 V.
     - Open. The codes bench now holds each code for 25 ns, still a
       transient.
