Input P1dB, HB, attempt 3: more degeneration in Q1
==================================================

Change
  Q1's emitter coil xle1 from 32 to 48 pH, on the netlists of commit
  c383473 with the schematic cascodes for the P1dB, and with the drawn
  cascodes of commit 8a5fba9 for the small-signal rows.

Run
  ``signoff sim signoff/erraband.toml p1db_hb --corner fast``;
  ``sp_lb sp_hb --corner typ,slow,fast``; ``steps_lb --corner slow``.

Result
  -19.78 dBm at fast, which meets -20 dBm, so Q1 sets the compression. Q1
  serves both bands, and the same change raised the LB S11 at fast from
  -10.0 to -8.1 dB, within the mismatch spread of its -6 dB row, and the NF
  at slow by 0.13 dB in both bands. Not adopted.
