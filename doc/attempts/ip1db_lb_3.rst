Input P1dB, LB, attempt 3: more degeneration in Q1
==================================================

Change
  Q1's emitter coil xle1 from 32 to 48 pH, on the netlists of commit
  c383473 with the schematic cascodes for the P1dB, and with the drawn
  cascodes of commit 8a5fba9 for the small-signal rows.

Run
  ``signoff sim signoff/erraband.toml p1db_lb --corner fast``;
  ``sp_lb sp_hb --corner typ,slow,fast``; ``steps_lb --corner slow``.

Result
  -18.70 dBm at fast, which meets -20 dBm, so Q1 sets the compression. The
  LB S11 at fast rose from -10.0 to -8.1 dB, where the 10-sample mismatch
  spread of about 2.5 dB at fast (CI run of commit 76cd054) would reach the
  -6 dB row (estimated, the mismatch run was not made), the NF at
  slow rose by 0.13 dB in both bands, and state 8's LB NF at slow reached
  5.97 dB against 5.5 dB. Not adopted: the P1dB stretch target costs the
  binding input match and the noise of the gain states.
