Input P1dB, HB, attempt 2: more degeneration in the HB cascode
==============================================================

Change
  Q4's emitter coil xle4_hb from 250 to 350 pH, on the netlists of commit
  c383473 with the schematic cascodes.

Run
  ``signoff sim signoff/erraband.toml p1db_hb --corner fast``, one run.

Result
  -21.26 dBm at fast with 1.6 dB less gain (18.48 dB). The cascode stage
  does not set the compression. Not adopted.
