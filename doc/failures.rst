===============
Design failures
===============

Each failure met while building the circuit and its benches is kept here with
its cause and fix. Figures are from the schematic.

1. Power read during start-up
=============================

The function bench first ramped vcc in 1 ns and read the low-band window from
10 to 16 ns. power_lb read 10.6 mW at typ against a settled 16.2 mW, and Q1
carried 2.1 mA instead of 5.0 mA, so the row passed on an unsettled circuit.
The bias settles about 14 ns after the ramp, set by the PMOS mirror's gate and
the feeds into the bias bypass capacitors. The bench now ramps vcc in 5 ns,
opens each window 22 ns after the ramp or the band change, prints
``startup_ns`` and ``switch_ns`` from the supply current, and voids its run
when a window opens before the current has settled.

2. P1dB reference inside compression
====================================

The P1dB benches took their reference gain from a first step at -40 dBm, only
4 dB below the compression point of about -36 dBm, so the reference itself was
compressed. The steps now start at -60 dBm.

3. Off cascode node pumped below ground
=======================================

With Q5's base pulled low in the off path, the node between Q4 and Q5 floated
and the falling edge of a band change pumped it to about -0.36 V, which put
1.86 V across Q5 at typ. A 10 kOhm rppd now holds the node at gnd. Q5 then
sees the whole supply, 1.65 V at fast, which is still above the model's
vce_max, so the row off_device_vce stays pending until Q5's base stays biased
in both modes.

4. Slow bias feeds
==================

Each replica fed its bias pin through 1 kOhm into a 2 pF bypass, a time
constant of 2 ns and about 8 ns to settle within 2% after a band change. The feeds are now 200 Ohm (0.4 ns),
and each replica's base resistor was rescaled to keep its drop equal to the
device's.

5. Supply overshoot from a fast ramp
====================================

A 1 ns supply ramp rang the bench's 0.5 nH against the decoupling and
overshot vcc by about 120 mV. This is a fault of the bench, not of a supply,
so every transient bench now ramps vcc in 5 ns.

6. Replica emitter resistor left behind the emitter coil
========================================================

When Le4 grew from 60 pH to 500 pH (LB) and 250 pH (HB) to bring the gain
down, the coil model's series resistance grew with it, to 8.8 and 6.1 Ohm.
The Q4 replicas still carried six times the old 1 Ohm, so Q4 ran below its
4 mA and the LB supply power fell from 15.3 to 13.4 mW at typ. The replica
emitter resistors are now six times the new coil resistance (53 and 37 Ohm).

7. Operating points of the codes bench
======================================

The codes bench takes off-device voltages from an operating point in each
code. Giving the supply and band sources dc values in the deck also set the
transient's starting point, so the power-up ramp began from a powered circuit.
The dc values are now set by alter after the transient. The operating point
then failed to converge from the transient's last state, and at full supply
with the off stacks' inner nodes at rest. A reset after the transient and
rshunt = 1e12 Ohm (1.6 pA at 1.65 V) make all four converge.

8. Input match moved by the drawn input stage
=============================================

With lna_input, lna_split and band_switch extracted, the highest LB S11 at
fast rose from -8.1 to -7.6 dB. Q1's base carries about 8 fF of wiring and
PCell capacitance against the 5 fF estimate, and at fast the match already
sat above the band (best near 32.5 GHz, -7.6 dB at 24.25 GHz). Changing L2
moved it by less than 0.1 dB. Lsh went from 1 to 1.3 nH, which lowers the
match at every corner. The worst S11 became -9.2 dB (LB, fast) and -10.3 dB
(HB, slow). The longer L1 of 310 pH was tried with it and left the HB band
at -9.5 dB, so it was not kept.

9. Model gain off by 0.8 dB at fast
===================================

The first model took both coils' cold ends as ideal grounds. The secondary
returns through a 1.95 pF bypass, 2.1 Ohm at 39 GHz, which shortens its
effective inductance by about 3%. The HB gain error reached 0.81 dB at fast
against a 1 dB row. The block runs now drive the bypassed cold end as a port
of its own, and the model puts its impedance in series with the secondary.
The error fell to 0.11 dB (LB) and 0.09 dB (HB) at worst.

10. Quasi-static IIP3 without the emitter coils
===============================================

A cubic fit of each stage's DC transfer curve gave an IIP3 of -21 dBm (LB,
typ), because at DC the emitter coils degenerate only by their series
resistance. At the band centre Q4 sees 88 Ohm of coil reactance. The fit is
now closed around that reactance, with the second-order term's share of the
third-order product, which gives -8.6 dBm.

11. Friis with a negative source resistance
===========================================

The common-base device's output alone shows a small negative resistance at
the band centre, so its available gain and the cascode stage's noise factor
from that source were undefined (the first run gave nan). The first stage is
now taken with the primary's own loading (Rpri, Cpri) at its output. That
loading is then also in the cascode stage's run, so the model's NF read 0.2
to 1.4 dB high. The cascade now splits at the split device's collector, with
the primary's loading in the second stage only (datasheet, section 7).

12. Figures taken with an ideal ground
======================================

Every figure up to this point was taken with an ideal ground. The IP's one
ground pin was named gnd, which ngspice joins to node 0 inside every
subcircuit, so no bench could put an impedance in that return. The pin is now
split into vss_in, vss_lb, vss_hb and vss, and the fixture joins each pin to
a die node through 10 pH and 0.05 Ohm and the die node to the reference
through 10 pH. With the stage pins and one vcc net, sp_lb and sp_hb at fast
(schematic) met every row, and S12 stayed below -70 dB. Against the same
circuit with the bumps shorted, the HB gain fell by 1.1 dB and the HB
rejection by 2.5 dB (13.2 to 10.7 dB).

13. Supply coupling the domains
===============================

The HB loss of section 12 came through vcc. Lp's decoupling (Cdp of both
bands) returns to vss_in and Lo's to the cascode's own pin, so one vcc net
put the three domains in parallel behind their bumps. A trial with vcc split
into vcc_in, vcc_lb and vcc_hb behind 2 Ohm feeds brought the HB rejection at
fast back to 13.5 dB and the gain to 18.9 dB (schematic). The split is kept,
with rppd feeds in each cascode cell: 4 Ohm to vcc_in (two in parallel) and
2 Ohm to the cascode's own rail. The feeds cost 9 mV of Q4's VCE at
slow_cold (0.355 to 0.346 V in the function bench).

14. Cell bench referred to the wrong ground
===========================================

With the die's ground in lna_split's own bench, its row read -27.1 dB of
off-path output against a limit of -35 dB. The bench held vcc to node 0, so
the on device's signal current returned through 20 pH of bumps under the off
device's base bypass. In the circuit Cdp holds the primaries' supply to
vss_in, so the bench now refers vcc and the band pins to vss_in. The row then
read -49.0 dB at worst (typ) in the CI run of commit 73c221f.

15. Model ports referred to the bench's reference
=================================================

With the die's ground in the model's decks and every block port referred to
node 0, the LB gain error rose to 3.0 dB at typ (HB 0.08 dB). The coil
equations take each winding's cold end as its own reference, while the ports
measured the primary against node 0, 20 pH away from vss_in where its tank
returns. The ports are now referred to their domains: the input and primary
to vss_in, the secondary, its cold end and the output to the band's pin. The
gain error fell to 0.27 dB at worst. The front stage's noise was then read
at its sense node against node 0 and the NF error rose to 5.5 dB, until the
noise output was taken against vss_in as well.

16. Ground fault escaping the stability row
===========================================

Q1's emitter coil returned to vss_lb put mu_lb at 0.48 (fast) with one vcc
net, but once vcc was split the same slip left mu above 1 at every corner
and moved the LB S11 at fast to -6.0 dB, just inside its limit. The fault is
now judged by the LB S11 row over 10 mismatch samples at fast, where four
samples cross -6 dB. Four other slips (Q1's emitter to vss_hb or vss, the
LB cascode's two ground pins swapped, Q4's emitter coil to vss_in) were
tried and no row caught them.

17. Decoder and array time in every transient
=============================================

The first steering arrays had a 2 kOhm rppd in every unit's base path, and
the decoder drove each band's 32 switch gates on its own lines, 83 standard
cells and 258 MOS. The function deck at slow_cold took 17.3 minutes on one
core, against 2.5 minutes without the arrays. A 6 ns cut of the deck took
107 s, 48 s without the decoder and 71 s without the base resistors. Both
arrays now share one thermometer of eight lines and their complements (21
cells, 72 MOS), an inactive array is held on by its own cascode from the
band line, and each unit's base sits on its group's line with its bypass.
The deck then took 12.3 minutes.

18. Array substrate closing a loop near 66 GHz
===============================================

With the arrays in place the HB path read mu 0.61 at 65.75 GHz at fast
(schematic cascodes), and stayed stable with the die's ground made ideal. The
32 output-side collectors carry about 45 fF of collector-substrate
capacitance, whose current returned through the vss pin shared with the bias
and the input stage's substrate. The array's substrate ties now go to the
cascode's own pin (vss_lb or vss_hb). mu' then read 1.08 at 70.5 GHz.

19. Gain states read low
========================

With the output-side counts rounded from 32·10^(-n/20), every state read low
by 0.14 dB (state 1) to 0.48 dB (state 8) beyond quantisation (steps_lb at
typ, schematic cascodes, before the substrate ties of section 18 moved).
With 25 fF base bypasses state 4 read 1.1 dB low, with 97 fF 0.43 dB, so the
output swing reaching the output-side bases through their collector-base
capacitance takes part of it. A tenfold dump capacitor moved the error by
only 0.03 dB. The bypasses are now 0.3 pF, and the counts (32, 29, 26, 24,
21, 19, 17, 15, 13) lean to the higher gain. Once the substrate ties moved,
the states read slightly high instead, by 0.37 dB at worst (slow) in the CI
run of commit 76cd054, within the 0.5 dB row.

20. A gain state's operating point failing
==========================================

At the slow corner the operating point of HB state 7 failed, and the .sp that
followed settled on a dead circuit (S21 -37 dB in states 7 and 8) without an
error. sp_hb at slow failed its operating point too. Every deck now sets
rshunt=1e12, as the codes bench already did, and each state's point converges.

21. Standby current through the off-level hold
==============================================

The inactive array was first held on by a PMOS from the on level to the off
level. In standby both dividers then drew their foot current, and the supply
read 0.67 mA against 0.15 mA. The divider's foot is now an NMOS on the band
line, so an inactive divider carries no current and its top resistor lifts
the off level to the on level.

22. HB noise figure in state 8
==============================

At the slow corner the HB NF rose from 4.71 dB in state 0 to 6.56 dB in
state 8, above the 6 dB limit, through the steering's partition noise. More
current in Q4 alone (Nx 6 to 10) gave 6.31 dB and a heavier primary load
alone (Rpri 420 to 620 Ohm) 6.26 dB. Both together gave 5.83 dB, and the HB
path stayed stable at fast (mu' 1.12) once its substrate ties were moved
(section 18). Before that move the same change had put mu at 0.89. The extra
gain cost the HB input P1dB its stretch limit: -21.3 dBm at fast, where it
had been -19.7 dBm at worst.

23. Netlists without the steering arrays
========================================

A make started with an empty environment (env -i, so no PWD) wrote both
cascode netlists with "xarray - steer_lb IS MISSING" and no array, and the
gain read -28 dB. The kit's xschemrc reads $PWD and stops there, before the
project's folder is added to the symbol path. A shell always sets PWD, so
.ci/run was not affected. The netlist rule now sets PWD itself.

24. Gain-state fault not caught
===============================

The first gain-state fault wired one of the LB array's always-on units to
the dump node. It reads every state about 0.4 dB lower against state 0,
but with the states leaning high by up to 0.37 dB the worst error stayed at
0.45 dB and the row did not fail (CI run of commit 76cd054). The fault now
wires a dump-side unit of group 1 to the output, which puts states 1 to 8
about 0.6 dB high and read 0.77 dB (typ) and 0.71 dB (fast).

25. Decoder flow on a platform grid too coarse
==============================================

The platform's power grid on TopMetal1 and TopMetal2, at a 75.6 um pitch,
stopped the flow (PDN-0185) on the decoder's 24 x 19 um core. flow/pdn.tcl
draws a grid of its own on Metal1 rails and Metal4 stripes with a Metal4 and
Metal5 ring, which also leaves the top metals free.

26. Delay cells and port buffers in the routed decoder
======================================================

Timing-driven placement removed the netlist's buffers on the band lines and
left bare wires from input to output pin, which hold repair then drove with
delay cells. With that fixed, the flow still added 22 port buffers and 7 hold
delay cells to the 21 gates that the benches simulate. The decoder has no
register, so its hold paths run from port to port through gates alone: with
no port buffers and no hold margin the routed netlist is the simulated one,
and the hold slack stays positive at both corners.

27. Four flow runs clearing each other's folder
===============================================

``signoff sim`` ran the flow bench once at each corner, four at once, and each
run cleared build/flow under the others. signoff runs a command bench once for
each corner and sample of the rows that read it, and no_corners only excuses a
bench that prints the same at every corner. The bench was first taken for a
tool fault and listed as one on signoff/pending. That was wrong: the flow
rows and the logic row are now judged at typ alone, each with its reason, and
the pending row is gone. The flow bench keeps its lock, so two runs started
by hand still take turns.

28. Overlapping bypass capacitors in cascode_lb
===============================================

The first cut of the LB array merged some of the 14 um base bypasses into one
plate, which LVS reported. The rule that staggers the tiers moved each cap
towards the row's centre instead of outwards. The sign was corrected.

29. Output bus coupled to the emitter node
==========================================

With the output and dump buses beside the array's common emitter node on
Metal3 and Metal4, the LB cell's state 8 read -9.74 dB against -8 dB: 55 fF
and 65 fF reached the output from those nodes. Coupling from collector to
emitter of a common-base stage is positive feedback, about 0.05 dB a fF at
state 8. The output bus moved to TopMetal1 and the collector stubs were
narrowed, which left about 15 fF (LB, -8.60 dB at typ) and 6.2 fF (HB). About
0.15 fF a unit sits inside the kit's npn13G2 cell itself.

30. Drawn output bus detuning Lo
================================

With both cascodes extracted, the output bus along the 300 to 370 um array
row added about 100 fF (LB) and 120 fF (HB) to the output node, where the
schematic had carried an estimate of 5 fF. The LB gain fell from 19.2 to
12.9 dB at typ with its peak at 25 GHz, and the HB gain from 18.8 to 12.6 dB
with its peak at 36 GHz. Lo was retuned, 250 to 155 pH (LB) and 120 to
70 pH (HB), and the LB Co grew from 6 to 7 um, which brought the gain back to
17.7 dB (LB) and 16.7 dB (HB) at typ (sp and steps benches, single runs).
A smaller Lo has less parallel resistance at the same Q, so the states lose
part of their noise margin.

31. Design-rule slips in the drawn cascodes
===========================================

The HB array first sat at a 7.0 um pitch, which left 0.3 um between the
units' pSD rings against 0.31 um (pSD.b). At 6.7 um the rings abut. Its
stacked bypass plates came 1.6 um apart against 1.64 um on TopMetal1
(TM1.b). In the LB cell, Nfoot had no substrate tap within 20 um (LU.b) and
the sec pad sat too close to Csec's top plate (TM1.b). Each was moved or
widened.

32. LB output unstable above 70 GHz
===================================

With both cascodes extracted and Lo retuned, the magnitude of S22 in the LB
path rose to 1.002 from 70 to 80 GHz at fast (mu 0.998 at 80 GHz, mu' -1.23 at 71 GHz).
Co from 6 to 10 um and Lo from 140 to 170 pH changed nothing. About 15 fF
between the output bus and the array's common emitter node fed the
common-base array back from its collector, which gives a negative
conductance at the output where alpha lags. The common emitter bus was moved
below the emitters, the dump bus was laid between it and the output bus with
a Metal3 shield under the output bus, and Q4's legs went down to Metal2. The
coupling fell to 6.1 fF, mu' at fast rose to 1.18, and the cell's state 8
came back inside its row (-8.48 dB at slow).

33. State 8 noise of the drawn LB cascode
=========================================

With Lo at 155 pH for the output bus, Lo's parallel resistance at Q = 10
fell from 440 to 270 Ohm, and the LB NF of state 8 at slow rose from 5.37
to 5.58 dB against 5.5 dB. Q4's emitter coil went from 500 to 400 pH, which
puts more gain ahead of the array and brought state 8 to 5.29 dB (5.40 dB
after the output bus was reworked). Q4's DC current rose from 3.9 to 4.3 mA
at typ with the coil's lower series resistance.

34. Gain-state fault lost in the extraction
===========================================

The gain-state fault wired a dump-side unit to the output in the steering
array's schematic only. With the LB cascode simulated from its layout, the
extracted netlist no longer carried it. The fault now moves that unit's
collector in the drawn cell and in the schematic alike, so LVS still matches
and the state error row reads 0.71 dB at typ.

35. Model bench past its time on a loaded machine
=================================================

``make model BAND=hb CORNER=slow STATE=8`` on a fresh clone, run at low
priority beside a CI run, stopped when the model bench passed signoff's 30
minutes a run. Alone it takes 3 to 8 minutes. The bench now may take 60.

36. make pex stopped by the schematic's misses
==============================================

On a fresh clone, ``make pex`` stopped after its schematic run, because
``signoff sim`` exits non-zero when a row misses, and the schematic cascodes,
with Lo tuned for the drawn buses, miss the HB state error. A missed row no
longer stops the comparison, and benches/pex.py fails instead when a figure
is missing from either run.

37. Attempts written where signoff reads files
==============================================

The P1dB rows first gave out_of_reach as sentences, and the CI run of commit
49c0e5c reported each as a missing file. Each attempt is now a record of its
own under doc/attempts, and the rows name the files.

38. Model states of the drawn HB cascode
========================================

With the cascodes drawn, the model's HB states read up to 0.53 dB above the
transistors at slow_cold against 0.5 dB. The cell alone with its output
shorted follows the unit areas within 0.11 dB, so the missing depth came
from the output node. The output swing reaches each conducting output-side
base through its Cbc (2.0 fF) and the base's own 0.29 pF bypass, and moves
the split where both sides conduct. The steering equation now divides by
1 + f(1 - f) gm Cbc / (Cbc + Cb) Zc, with Cbc from a one-unit deck at zero
base-collector bias and Zc from the collector voltage of the transfer deck.
The HB error fell to 0.33, 0.43, 0.40 and 0.11 dB at typ, slow, slow_cold
and fast (model bench, one run per corner, all cells extracted).

39. HB gain states in mismatch at 32 units
==========================================

With the cascodes drawn, one of the 10 mismatch samples put an HB state
0.64 dB from its step at typ against 0.5 dB. The nominal states already
missed by up to 0.27 dB, because at 32 units one unit is 0.3 to 0.6 dB and
the output node's loading deepens the middle states by up to 0.3 dB. The
kit's area draw of one factor an instance then spread state 8 by 0.23 dB
over the samples. Moving units between groups at 32 left 0.63 dB, and two
instances a unit did not narrow the later states in 10 samples. The HB
array grew to 37 output-side units (59 HBTs), which brought the nominal
error to 0.14 dB and the worst sample to 0.41 dB at typ. The longer output
bus moved the gain peak to 38.3 GHz, so HB Lo went from 70 to 65 pH, and the
HB gain at typ fell from 16.7 to 15.9 dB (attempt records of the HB state
error in mismatch, steps_hb and sp_hb at typ).

40. LB gain states in mismatch after the bias mirror redraw
===========================================================

After the bias mirror's switches were redrawn as two fingers, ``signoff run
--release`` read state_error_lb_mismatch at 0.519 dB in sample 6 of 10
against 0.5 dB. The CI run just before read 0.439 dB at worst. The LB array
itself was not changed, but the redrawn cell moved the extracted devices
that the fixed-seed draws fall on. The LB array keeps 32 units and up to
0.28 dB of nominal error at typ, the same margin that failed the HB array
(section 39). The LB array grew to 39 output-side units (16 fixed, groups
4, 3, 4, 3, 2, 3, 2, 2, 62 HBTs on a common-centroid row whose slot zero
stays empty, as 62 units cannot all sum to zero with it), which brought the
nominal errors within 0.14 dB and the worst of 10 samples to 0.38 dB at typ.
Lo went from 155 to 133 pH to keep the gain peak at 27.5 GHz, and the LB gain
at typ fell from 18.4 to 17.3 dB, of which about half comes from the 39
devices themselves (steps_lb and sp_lb, single ``signoff sim`` runs with
every cell extracted; attempt record of the LB state error in mismatch).
State 8 at slow rose from 5.40 to 5.48 dB with it, which section 41 took
back.

41. IIP3 lost with a smaller Q4 emitter coil
============================================

For the NF margin rows the LB Q4 emitter coil went from 400 to 300 pH, and
the replica emitter resistor RE4L followed it to six times its DC resistance
(RE4L had stayed at six times a 500 pH coil since section 33, so Q4 ran at
4.3 mA in place of 4 mA). State 8 at slow fell from 5.48 to 5.08 dB with the
39-unit array, but the model bench then read the LB IIP3 at -11.35 dBm at
typ against the stretch row's -10 dBm (it had read -8.12 dBm), as less
degeneration and more gain ahead of Q4 let the cascode set the intercept.
At fast the IIP3 had only 0.76 dB of margin, so no coil small enough for
the NF margin keeps it. The change was reverted (commit 0444efa), and RE4L
stays at six times a 500 pH coil, which its note now says (attempt records
of the LB NF margin, attempts 2 and 4).

42. HB state error in mismatch moved by another cell's device count
===================================================================

MP1 drawn with 21 in place of 15 fingers, for more current in Q1, read the
HB state error at 0.557 dB in sample 9 of 10 at typ, against 0.330 dB on the
commit before it, with the same nominal error (0.140 dB). The extraction
writes each finger as a device, and the six more devices ahead of the HB
cascode in the netlist moved the fixed-seed draws that every later device
takes, so the HB array's units drew other area factors. About a quarter
more current (against 40 % with 21 fingers) was then had from the 15
fingers at L = 0.21 um in place of 0.3 um, which keeps the mirror row's
footprint and its device count, and the HB state error read 0.340 dB at
worst. The HB array's row therefore
holds in the draws of this netlist and missed in one other set of 10, so
about one sample in 20 of the 37-unit array lies beyond 0.5 dB at typ.
That margin is recorded in the datasheet's limits of the design.

43. CI time in the transient benches
====================================

CI took 41 minutes on 8 cores (245 CPU minutes) against the planned 30,
most of it in the transient benches, whose cost follows the simulated time
at a 1 ps step. The P1dB staircase held 26 steps of 1.5 ns, of which only
the reference and the two steps around the 1 dB point enter the figure, and
the codes bench stepped at 5 ps although it drives no tone. The P1dB
benches now run the -60 dBm reference and 2 dB steps from -26 to -10 dBm,
each held 1 ns, for 11 ns in place of 40 ns, and the codes bench steps at
20 ps. Reading the waveforms showed two faults of the benches. Each P1dB
window ran 0.1 ns into the next step's ramp and read gain_small_db 0.010 dB
(LB) and 0.022 dB (HB) high, and the windows now end where the next ramp
begins. The change into gain state 8 has a tail of about 11 ns, so the
gain_change reference, read 20 to 25 ns after the edge, still sat 0.02 to
0.04 dB above the settled amplitude and the settling read 1.0 to 2.5 ns
short (LB at typ 6.85 against 7.85 ns). The gain_change decks now start in
state 8, take its settled amplitude from the operating point and run
32.5 ns in place of 58 ns. In single ``signoff sim`` runs at typ and
slow_cold (drawn cells extracted), the CPU time per run fell from 459 to
662 s to 197 to 253 s (p1db), from 411 to 433 s to 217 to 251 s
(gain_change) and from 270 to 279 s to 76 to 89 s (codes), 55 % less over
these three benches. With the function bench lengthened to read a settled
circuit (section 44), ``bash .ci/run`` on a clean clone took 28.6 minutes on
8 cores (commit 6ef71e9) against 41 minutes (commit b634d08).

44. Start-up timed against an unsettled reference
=================================================

The function bench read its figures before the circuit had settled. After
the supply ramp the bias current settles with a time constant of about
10 ns, partly from HBT self-heating, and after a band change the high-band
output current with one of about 12 ns. The low-band window opened 22 ns
after the ramp and the high-band window 22 ns after the band change, when
the supply current was still 1.6 % (typ) to 2.5 % (slow_cold) above its
final value and the high-band output current about 1 % above it. Start-up
and band change were timed against those windows, so start-up read 15.5 ns
at typ in place of about 23 ns, and the row passed on a wrong figure. The
bench now takes each mode's final currents from an operating point with the
band pins set to that mode, times start-up and band change against them,
changes band at 65 ns and reads the windows at 62 to 65 ns and 113 to
116 ns. A run is void if a window's mean current lies more than 0.3 % from
its operating point, which has no tone and reads 0.05 to 0.15 % below the
toned circuit. Start-up then reads 23.15 ns at typ, 28.1 ns at slow_cold
and 22.7 ns at fast against the specification's 20 ns (single ``signoff
sim`` runs of the bench, drawn cells extracted, before the Q1 current
change), and 24.05, 26.1, 29.35 and 23.7 ns at typ, slow, slow_cold and
fast after it, so the startup row stands on signoff/pending. The run takes 779 s
in place of 451 s. No change to the circuit has been tried for it yet.

45. Off Q4 left to junction leakage
===================================

In the inactive band and in standby, Q4's base is held at vss while every
base of that band's steering array sits at the on level. The array's common
emitter node, Q4's collector, then had no path of the circuit's own and rose
until the array's emitter junctions carried only the off Q4's leakage, a few
tens of mV below vcc_lb, so the off Q4 held nearly the whole supply. The
codes bench hid it, since its operating points set ``rshunt=1e12``, whose
1.2 to 1.6 pA from that node pulled it 0.25 to 0.4 V low and let the row
off_device_vce read 1.208 V. Without the shunt the off Q4 read 1.611 V at
fast in standby, over the row's 1.6 V (a single ``signoff sim`` run of the
codes bench, every cell extracted). Each cascode now has about 98 kOhm of
rppd (0.5 x 190 um) from mid to its own ground pin, which carries about
8 uA and holds mid a VBE below the on level whatever the leakage. The off
Q4 then reads 0.63 to 0.93 V over the four corners, and the codes bench
sets no shunt on any node. In standby Q1 now sets the row. Its collector,
the split node, is likewise left to leakage under Q2 and Q3, whose bases
are held high, and reads 1.24 V at typ and 1.51 V at ff, 1.65 V and 85 C
(section 11 of the datasheet).

46. Hold resistor's capacitance on the common emitter node
=========================================================

The first cut of the mend in section 45 drew the 98 kOhm as one straight
rppd whose mid end was reached by a riser about 40 um long. The kit's
model puts half of the body's capacitance, about 9 fF, at each terminal,
and the riser added 6.6 fF (LB) and 7.9 fF (HB) of extracted wiring to
mid. State 8 at slow then read 5.385 dB (LB) and 5.763 dB (HB) in the CI
run of commit b903c28, 0.037 and 0.038 dB worse than before, on rows
that already stand on signoff/pending. The resistor is now two in series,
and Rmid1 (14 um, 7.3 kOhm LB, and 5 um, 2.8 kOhm HB) hangs straight from
the mid bus, so that Rmid2's capacitance sits behind it. The extracted
wiring on mid grows by 0.7 fF (LB) and 1.4 fF (HB), and state 8 at slow
reads 5.354 dB (LB) and 5.733 dB (HB) in the CI run of commit 0e277f3,
within 0.01 dB of the figures before the mend. The HB gain at slow_cold
fell by about 0.02 dB, and model_states_hb reads 0.4805 dB against 0.5 dB
(0.4461 dB before). An HB Rmid1 of 29 um (15 kOhm), hung past the tap
strip's end on an extension of the mid bus, was tried to lighten that
resistive load. It read 0.4856 dB (a single ``signoff sim`` run of the
model at slow_cold), so it was not kept. The function bench also runs
longer with the resistors in place: 1285 s against 1090 s at slow_cold,
run side by side on one machine. The cause was not traced.
