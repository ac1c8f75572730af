Input P1dB, LB, attempt 2: a lighter output load
================================================

Change
  Rsh of the LB cascode from 1.1 kOhm (l = 4 um) to 0.64 kOhm
  (l = 2.2 um), on the netlists of commit c383473 with the schematic
  cascodes.

Run
  ``signoff sim signoff/erraband.toml p1db_lb --corner fast`` and
  ``steps_lb --corner slow``, one run each.

Result
  -20.47 dBm at fast against -20.53 dBm, with 0.7 dB less gain (20.12 dB).
  The output swing does not set the compression. State 8's NF at slow rose
  from 5.37 to 5.39 dB. Not adopted.
