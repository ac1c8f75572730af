Input P1dB, LB, attempt 1: more current in the LB cascode
=========================================================

Change
  Q4 of the LB cascode from Nx = 6 to Nx = 8, on the netlists of commit
  b5bf69b with the schematic cascodes.

Run
  ``signoff sim signoff/erraband.toml p1db_lb`` at fast and slow_cold, one
  run each.

Result
  -21.12 dBm at fast and -20.47 dBm at slow_cold, against -20.53 and
  -20.03 dBm before. The P1dB fell as the gain rose, so more current in Q4
  does not move the compression. Not adopted.
