Input P1dB, HB, attempt 1: a lighter output load
================================================

Change
  Rsh of the HB cascode from 380 Ohm (w = 1 um) to 255 Ohm (w = 1.5 um),
  on the netlists of commit c383473 with the schematic cascodes.

Run
  ``signoff sim signoff/erraband.toml p1db_hb --corner fast`` and
  ``steps_hb --corner slow``, one run each.

Result
  -21.24 dBm at fast against -21.33 dBm, with 0.55 dB less gain
  (19.56 dB). State 8's NF at slow 5.86 dB against 5.83 dB. The output
  swing does not set the compression. Not adopted.
