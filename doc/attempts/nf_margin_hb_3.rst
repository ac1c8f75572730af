HB NF margin, attempt 3: Le4 at 150 pH
======================================

Change
  The HB Q4 emitter coil Le4 from 250 to 150 pH, with LB Le4 at 300 pH.
  RE4H was not retracked, so Q4 ran somewhat above its 6.7 mA.

Run
  On a copy of commit 1b12cee with bias_mirror from its schematic:
  ``signoff sim signoff/erraband.toml steps_lb steps_hb sp_lb sp_hb
  --corner slow,fast --samples 0``, ``signoff sim signoff/erraband.toml
  steps_hb --corner typ`` (10 mismatch samples) and ``signoff sim
  signoff/erraband.toml p1db_lb p1db_hb --corner typ --samples 0``.

Result
  State 8 at slow read 5.59 dB, inside 5.6 dB, and the HB gain at slow
  14.06 dB. The input P1dB at typ read -19.24 dBm against -19.37 dBm. The
  state error reached 0.47 dB at fast (nominal) and 0.562 dB in the
  mismatch samples at typ (two of 10 above 0.5 dB). Not adopted.

Cause
  More gain in Q4 deepens state 8 in the high band, as the output swing's
  pull on the conducting output-side bases grows with the collector
  node's impedance, and the 37-unit array has no room for it in mismatch.
  Meeting both rows needs the HB array's counts rebalanced for the lower
  coil (as the LB array's were at 39 units), which was not drawn.
