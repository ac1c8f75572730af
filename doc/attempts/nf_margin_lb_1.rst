LB NF margin, attempt 1: less current in Q4
===========================================

Change
  The Q4 replica mirrors of both bands (MP4L and MP4H) from 16 to 12
  fingers, which sets 25 % less current density in Q4. Partition noise
  2qI·f(1-f) scales with the array's current, and Q4's transconductance
  was taken to be set by its 400 pH emitter coil. The bias mirror was run
  from its schematic, with the other five cells extracted.

Run
  ``signoff sim signoff/erraband.toml steps_lb steps_hb --corner slow
  --samples 0`` on a copy of commit 1b12cee with bias_mirror's layout key
  removed, once with 16 and once with 12 fingers. The first read the same
  NF as the extracted bias mirror (5.398 dB LB, 5.848 dB HB in state 8).

Result
  State 8 at slow read 5.31 dB (LB) and 5.89 dB (HB) against 5.40 and
  5.85 dB. The gain of state 0 fell from 14.85 to 14.07 dB (LB) and from
  12.49 to 11.35 dB (HB). Not adopted.

Cause
  Q4's transconductance is not set by its coil alone: the gain fell by
  0.8 dB, so the array's share of F fell by only 12 % (0.86 to 0.76) and
  the shares of Lo and of the cascode cell's resistors, which do not scale
  with the current, rose against the lower gain (noise budget by element,
  benches/budget.py). In the high band the losses outweighed the gain.
