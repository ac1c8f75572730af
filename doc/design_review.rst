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
netlists and waveforms were read against the plan. R11 came from a second
reading of the plan, and R17 to R21 from a reading of the changed plan by
calculation. Each is repaired in the circuit or its benches. Figures below are
from the schematic, in the runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Damping all vcc decoupling leaves about 10 Ohm at RF on vcc, shared by
       Lp and Lo, which closes a loop from Q4's output to its input.
     - High
     - Undamped 1.95 pF cap_cmim at the vcc end of each Lp and Lo (Cdp, Cdo,
       2.9 Ohm at 28 GHz), the damping in separate branches (section 3).
     - rows mu_lb and mu_hb at fast; sp benches with the 0.5 nH supply line
   * - R12
     - The function bench read its LB window during start-up (4.7 mW against
       a settled 15.8 mW).
     - High
     - 5 ns supply ramp, windows opened 22 ns after the ramp and the band
       change, ``startup_ns`` and ``switch_ns`` printed, and a window that
       opens before the supply current has settled voids the run.
     - rows startup and band_change at every corner
   * - R13
     - Gain of about 36 dB (LB) and 31 dB (HB) at typ leaves an input P1dB
       near -32.5 dBm and a 10 dB spread over corners.
     - Medium
     - Q4 degenerated by Le4 (500 pH LB, 250 pH HB) and each primary loaded
       by an rppd across Lp (300 Ohm LB, 420 Ohm HB). Gain is 21.1 and
       18.5 dB at typ, spread about 3 dB over the corners.
     - gain rows at every corner, stretch rows ip1db_lb and ip1db_hb
   * - R14
     - The off cascode's Q5 had its base pulled low, so its emitter node
       floated and was pumped to -0.36 V at a band change, putting 1.86 V
       across Q5.
     - Medium
     - Q5's base fed from vcc through 300 Ohm in both modes. A path is turned
       off at its split base and at its Q4 replica only. The off Q4 and Q5
       then rest near 1.2 and 0.3 V.
     - row off_device_vce
   * - R15
     - No row read the codes bench, so CI never printed its figures.
     - Medium
     - Rows of the project's own on the codes bench.
     - rows standby_current, off_device_vce and vcc_overshoot
   * - R16
     - mu reads 1.0002 at 1 GHz, where both ports are nearly lossless.
     - Low
     - Accepted. The row is mu above 1, and the 1.2 budget applies from 10 to
       60 GHz.
     - rows mu_lb and mu_hb
   * - R17
     - The bias took about 15 ns to settle, set by the PMOS mirror's gate.
       The reference HBT used Nx = 12, outside the model's range.
     - High
     - Mirror PMOS at L = 0.3 um (about a third of the gate capacitance),
       200 Ohm feeds into 2 pF (0.4 ns), reference HBT drawn as two of
       Nx = 6. Start-up takes at most 8.8 ns and a band change 5.7 ns.
     - rows startup and band_change at every corner
   * - R18
     - An HB budget of 16 dB at typ leaves too little at slow after the
       corner spread.
     - High
     - HB gain set near 18 dB at typ. The slow corner keeps 16.3 dB.
     - row gain_hb at slow
   * - R19
     - Damping with four times the undamped capacitance reaches a damping
       factor of only 0.62. A 1 ns supply ramp overshoots vcc by 120 mV.
     - Medium
     - Two damping branches of 10.8 Ohm and 27 pF (5.4 Ohm and 54 pF in all,
       seven times the 7.8 pF of undamped decoupling). Benches ramp vcc in
       5 ns.
     - row vcc_overshoot at every corner
   * - R20
     - In standby both split bases were low, so Q2 and Q3 saw the whole
       supply.
     - Medium
     - The split-base drivers are NAND gates, so both split bases are held
       high in standby and Q1's replica alone stops the current.
     - row off_device_vce, code 00 at fast
   * - R21
     - Off-device voltages read from a short transient are low by about
       0.3 V, since an off Q4 charges its collector by leakage.
     - Low
     - Off-device voltages taken from an operating point in each code.
     - codes bench, ``vce_off_max_00_v`` to ``vce_off_max_01_v``

3. Second reading of the plan
=============================

The case below was found by reading the plan and held when simulated. The
shortest run that shows it is sp_lb and sp_hb at typ and fast with the
undamped decoupling (Cdp, Cdo) removed, so that all of vcc's decoupling is
damped, with the bench's 0.5 nH supply line in place.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Damped decoupling leaves several ohms at RF on vcc, shared by the load
       coils of both stages. With all decoupling damped the LB gain falls by
       1.9 dB at typ (19.2 against 21.1 dB) and 1.4 dB at fast, from the
       feedback through the supply. mu stays above 1 in this circuit.
     - High
     - The repair of R11 and R19.
     - rows gain_lb and mu_lb at every corner

4. Findings on the drawn core
=============================

The IP with four cells drawn and extracted was run again from a clean clone,
and its netlists, plots and layouts were read against the specification. R22
came from a run that no bench then made, with the IP's grounds joined through
one inductor to the reference. The figures in the fix column are from the CI
run of commit 73c221f (``bash .ci/run`` on a clean clone, extracted core)
unless the column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - Every figure was taken with an ideal ground. The ground pin was named
       gnd, which ngspice joins to node 0 in every subcircuit. With the pin
       renamed and 10 pH to the reference, mu fell to 0.85 (HB, fast) and
       the HB S11 rose to -5.0 dB.
     - High
     - Ground pins vss_in, vss_lb, vss_hb and vss, each RF port referred to
       its stage's pin, vcc split into vcc_in, vcc_lb and vcc_hb behind rppd
       feeds, and the die's ground network in every bench, the model's decks
       and the cells' own benches. Every row is met at every corner, with
       mu at least 1.0001 and S12 up to -21 dB at 80 GHz.
     - every row of signoff/erraband.toml at every corner; fault
       emitter_return_lb
   * - R23
     - No document recorded the changes from the published 65 nm design.
     - Medium
     - Datasheet section 13 lists each change with its reason, the ground
       pins and the split supply included.
     - datasheet
   * - R24
     - The model's Friis NF read 0.2 to 1.4 dB above the transistors,
       because the primary's loading was counted in both stages.
     - Medium
     - The cascade splits at the split device's collector, and each element
       belongs to one stage. The NF error is at most 0.011 dB and is printed
       as nf_error_lb_db and nf_error_hb_db.
     - model bench at every corner
   * - R25
     - The LB S11 spread from -11.9 to -7.1 dB over 10 mismatch samples at
       fast, with no row in mismatch and no traced cause.
     - Medium
     - Traced to Q1's own area draw, one kit factor for the single Nx = 8
       instance (datasheet section 11). Rows s11_lb_mismatch and
       s11_hb_mismatch hold S11 in 10 samples at typ and fast. The worst
       sample reads -7.69 dB (LB, fast).
     - rows s11_lb_mismatch, s11_hb_mismatch
   * - R26
     - ``make typ`` titled its plot "schematic" while the run simulated the
       drawn cells extracted.
     - Low
     - The title is read from the configuration and names the extracted and
       the schematic cells.
     - ``make typ``
   * - R27
     - Nothing printed the output match or where the gain peaks.
     - Low
     - The sp benches print s22_max_db and gain_peak_ghz. The LB S22 reaches
       -5.3 dB at slow, and the HB gain peaks at 48.3 GHz at fast. The
       datasheet gives both at every corner.
     - sp_lb, sp_hb post scripts and their tests

5. Findings on the changed plan
===============================

The plan was then changed for stage ground returns, gain steps and control
logic, and read once more by calculation against the specification, the
netlists and the kit's models. R28 was repaired with the ground returns, and
R29 to R32 with the gain steps and the decoder. The figures of R29 to R32 are
from the CI run of commit 76cd054 (``bash .ci/run`` on a clean clone,
extracted core, cascodes from the schematic).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - One vcc net decoupled to two ground pins puts the decoupling in series
       with two bumps, a resonance near 31 GHz that raises vcc's impedance
       in band.
     - Medium
     - Each coil's vcc end is decoupled to its own stage's pin. With one vcc
       net the HB rejection at fast fell from 13.2 dB with ideal returns to
       10.7 dB with the die's ground (schematic), so vcc is split behind
       2 Ohm feeds, which brought it back to 13.5 dB. The feeds cost 9 mV of the LB
       Q4's VCE at slow_cold (0.346 V).
     - rows mu, s11 and rejection at fast; function bench vce_min_v at
       slow_cold
   * - R29
     - The conducting steering units share one emitter node, so 1 mV
       between on bases moves state 8 by 0.26 dB at -40 C, and base current
       per unit changes about fivefold over corners.
     - Medium
     - Each unit's base sits on its group's line with its own 0.3 pF
       bypass, fed from the on level (vcc_lb or vcc_hb) through a PMOS of
       1 um a unit. The on bases stay within 0.032 mV of each other in every
       state and corner.
     - steps benches (on_base_diff_mv), rows state_error_lb and
       state_error_hb at every corner
   * - R30
     - Off units with their bases at vss lose about 15% of their junction
       capacitance, about 3.5 degrees of HB phase, and dumped current in a
       shared supply adds up to 0.4 dB and 2.5 degrees.
     - Medium
     - Off level at 0.775 of the rail, 0.31 V below the on level at typ.
       The dump node has 9 pF to its pin and a 10 Ohm feed. The phase
       spreads by 2.25 deg (LB) and 2.91 deg (HB) at worst.
     - rows phase_spread_lb and phase_spread_hb
   * - R31
     - Steering adds partition noise 2qI·f(1-f) at the output side, about
       1 dB of NF at state 8 and slow.
     - Medium
     - NF printed in every state with the specification's limits as rows.
       The HB state 8 first read 6.56 dB at slow; Q4 of Nx = 10 and a
       620 Ohm primary load brought it to 5.83 dB (LB 5.37 dB). The model
       runs at code 0, and its partition-noise term is not built yet.
     - rows nf_states_lb and nf_states_hb
   * - R32
     - A second logic supply taken from a corner parameter the locked
       corners do not hold, never sequenced against vcc.
     - Medium
     - No second supply: the decoder runs from vcc on the kit's standard
       cells, characterised from 1.35 to 1.65 V.
     - function, codes, steps and gain-change benches, with the decoder's
       21 cells simulated as transistors

6. Findings on the ground returns
=================================

The IP with its ground pins and split supply was run again from a clean
clone and read against the kit's device ranges. The faults below were found
and repaired with the gain steps. Figures are from the CI run of commit
76cd054 unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R33
     - The vcc feeds Rfin and Rfo of both cascodes are rppd 0.475 um long,
       below the kit PCell's 0.5 um.
     - Medium
     - Rfin 42.1 by 0.5 um (4.75 Ohm) and Rfo 84.2 by 0.5 um (2.38 Ohm).
       tests/test_device_ranges.py reads every schematic netlist against
       the kit's PCell ranges. It also found four band_switch PMOS of one
       32 um finger in the schematic, drawn as four 8 um fingers, now ng=4
       (LVS matched), and three bias_mirror switches of one 20 um finger,
       since redrawn as two 10 um fingers each (ng=2).
     - device-range test in make test
   * - R34
     - Cdamp is one cap_cmim of 26.9 pF, above the kit's 8 pF.
     - Medium
     - Four separate instances of 67 um square, 6.73 pF each.
     - device-range test
   * - R35
     - mu's minimum lies at 1 GHz in every corner and says nothing of the
       margin.
     - Low
     - The sp benches print mu', and the frequency of each minimum. mu'
       reads 1.119 at 70 GHz (HB, fast) at worst, and the LB path's mu'
       has its minimum, 1.177, at 1 GHz (fast).
     - sp benches (mu_prime_min, mu_min_ghz, mu_prime_min_ghz)
   * - R36
     - The LB input P1dB stretch row was missed and printed only among
       signoff's notes.
     - Low
     - Rows ip1db_lb_target and ip1db_hb_target of the project's own hold
       the stretch limit, so a miss stands on signoff/pending with its best
       figure and attempts (datasheet section 11).
     - signoff/pending, printed by CI
   * - R37
     - ``make typ BAND=lb`` and ``make corners`` failed on a fresh clone,
       since they did not depend on the layouts.
     - High
     - Both depend on the layouts, and .ci/run runs ``make typ BAND=lb``
       first on its clean tree.
     - .ci/run

7. Findings on the plan for the gain steps
==========================================

The plan for the gain steps and the drawn cascodes was read once more by
calculation against the landed netlists. The faults below were found and
the fixes were built with the gain steps.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R38
     - A steering base at vss reverse-biases its emitter junction by 1.2 V
       when its Q4 is off, and no row reads reverse VEB.
     - High
     - On and off levels are made from the cascode's rail. In an inactive
       band the divider's foot opens and a PMOS lifts the off level to the
       on level. The codes bench runs every band code at states 0 and 8
       with a band change at state 8. The largest reverse VEB is 0.74 V
       (fast), on the off split device, whose base is pulled low by design.
     - row reverse_veb, codes bench
   * - R39
     - Settling read from the supply current reads 0 ns, since steering
       holds the current constant.
     - Medium
     - The gain change is timed on the output envelope to within 0.1 dB.
       Each line is a PMOS of 1 um a unit into 0.3 pF a unit. It settles in
       5.1 ns (LB, slow) and 6.7 ns (HB, fast) at worst.
     - rows gain_change_lb and gain_change_hb
   * - R40
     - The arrays and the decoder enter every transient and could grow the
       function deck several times over, and grouped instances share one
       area draw.
     - Medium
     - 51 single-emitter instances a band, each its own draw. The function
       deck at slow_cold took 2.5 minutes before, 17.3 minutes with a first
       decoder of 258 MOS and a resistor in every base, and 12.3 minutes
       with the shared thermometer (72 MOS). The state error in 10
       mismatch samples is 0.43 dB at worst. CI now takes about an hour on
       8 cores, twice the plan's 30 minutes, mostly in the P1dB and
       gain-change transients.
     - rows state_error_lb_mismatch and state_error_hb_mismatch; CI time
   * - R41
     - Dumped current into vcc_lb or vcc_hb reads state 8 about 0.4 dB low.
     - Medium
     - The dump node has 9 pF of its own (two 4.5 pF instances) to the
       cascode's pin and a 10 Ohm feed from its rail. A tenfold dump
       capacitor moved state 8 by 0.03 dB.
     - rows state_error_lb and state_error_hb

8. Findings on the drawn IP and the plan for the input port
===========================================================

The whole IP, every analog cell drawn and extracted and the decoder through
the OpenROAD flow, was read again from a clean clone of commit b634d08, and
the plan for the input port was read by calculation against the landed
netlists. R42 to R46 were repaired with the noise margin. R47 to R51 are
findings on the input port's protection (section 14 of the architecture),
which is not built yet. They stay open for that work.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R42
     - A 'tool:' row said that signoff runs a no_corners command bench at
       every corner where it should run once. signoff runs a command bench
       once for each corner and sample of its rows, and no_corners only
       excuses a bench that prints the same at every corner.
     - Low
     - The logic row is judged at typ with its reason, as the flow rows
       are, and the 'tool:' row is gone (commit aa78326). Failure note 27
       says what was wrong.
     - pending list printed by CI
   * - R43
     - The datasheet named one run while its sections 6 and 8 held figures
       of an earlier one (HB gain 16.7 to 18.4 dB and S22 -4.0 to -4.7 dB
       where later runs read 12.5 to 17.9 dB and -2.6 to -3.4 dB).
     - Medium
     - Every figure table of the datasheet is written by benches/sheet.py
       from one run's folder into doc/tables and included in the text,
       the run named where each table is introduced (``make datasheet``).
       A figure that is missing or garbled stops it, and nothing is
       written.
     - tests/test_sheet.py on a small run folder in tests/cases; the
       datasheet regenerated from the CI run
   * - R44
     - README.md had no table of results.
     - Low
     - README's results table (every binding, stretch and gain-state row
       with its limit, worst figure, corner, source and run) is written by
       the same generator between two markers.
     - tests/test_sheet.py; README
   * - R45
     - CI took 41 minutes on 8 cores, 245 CPU minutes, against 30, most
       of it in the P1dB, function, gain-change and codes transients.
     - Medium
     - The P1dB staircase holds ten 1 ns steps (11 ns in place of 40 ns),
       the gain-change decks start in state 8 (32.5 ns in place of 58 ns)
       and the codes bench steps at 20 ps, each checked against its
       waveforms at typ and slow_cold (failure notes, section 43). The same
       reading found the function bench's windows unsettled, so that bench
       now runs 116 ns in place of 61 ns (section 44).
     - CI run of commit 6ef71e9: 28.6 minutes on 8 cores (datasheet,
       section 12)
   * - R46
     - State 8 at slow sat 0.10 dB (LB, 5.40 dB) and 0.14 dB (HB,
       5.86 dB) inside the specification's NF limits.
     - High
     - A noise budget by element from the steps benches (benches/budget.py,
       datasheet section 5.5), and rows of the project's own at 5.1 dB (LB)
       and 5.6 dB (HB). A quarter more current in Q1 moved state 8 at slow
       to 5.35 dB (LB) and 5.73 dB (HB). Smaller Q4 emitter coils met both
       rows but cost the LB IIP3 stretch row and the HB state error in
       mismatch, so both rows stand on signoff/pending after five (LB) and
       four (HB) recorded attempts, and R47 stays blocked.
     - rows nf_margin_lb and nf_margin_hb; signoff/pending; attempt
       records
   * - R47
     - A 500 pH shunt coil at Q = 10 at rfin is noisy at 358 K at slow and
       takes state 8 beyond the NF limits, and a 2 nH choke puts about
       1.2 V on Q1's base at a 2 ns HBM edge.
     - High
     - Open: the protection is budgeted against state 8 at slow with its
       noise at the corner's temperature, and added only after the gain
       states hold 0.4 dB of margin.
     - not built
   * - R48
     - An unshielded pad adds 0.08 to 0.57 dB of NF through its substrate.
     - Medium
     - Open: a slotted Metal1 shield under the pad, tied to vss_in.
     - not built
   * - R49
     - A protection coil's capacitance to substrate, which no bench
       includes, would resonate the pad network in band.
     - Medium
     - Open: the protection's geometry stated once, its capacitance in
       every RF bench and its DC resistance in the HBM bench.
     - not built
   * - R50
     - A shunt coil absorbed into the match turns the specification's
       two-section ladder into a five-element network.
     - Medium
     - Open: the match stays a two-section ladder, and the protection
       acts as a choke or as pad capacitance.
     - not built
   * - R51
     - An unpowered IP can stall the kit's self-heating network at -40 C,
       and the fixture keeps the iref mirror's supply at vdd.
     - Low
     - Open: the HBM bench's fixture holds vcc and the mirror's supply at
       0 V and is run at slow_cold before it is given rows.
     - not built

9. Findings on the landed IP
============================

The landed IP was read again against its rows and its documents. Both
findings below were repaired.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R52
     - An off Q4's collector was left to leakage, 1.61 V at fast. The codes
       bench's shunt hid it.
     - Low
     - 98 kOhm of rppd from mid to each cascode's pin, and no shunt in
       the codes bench.
     - row off_device_vce
   * - R53
     - The documents listed the model's IIP3 as met, as if the circuit's.
     - Low
     - The summary, README and section 11 say that the circuit misses it.
     - datasheet
