HB NF margin, attempt 2: Le4 at 190 pH
======================================

Change
  The HB Q4 emitter coil Le4 from 250 to 190 pH, with the replica emitter
  resistor RE4H retracked from 1.16 to 0.805 um (six times the coil's DC
  resistance, 4.7 Ohm), as the adopted LB change did with 400 and 300 pH.

Run
  On a copy of commit 1b12cee with LB Le4 at 300 pH and bias_mirror from
  its schematic: ``signoff sim signoff/erraband.toml steps_hb --corner
  typ`` (10 mismatch samples) and ``signoff sim signoff/erraband.toml
  steps_hb sp_hb --corner slow,slow_cold,fast --samples 0``.

Result
  State 8 at slow read 5.69 dB against 5.85 dB, still above 5.6 dB. The
  HB gain at slow rose from 12.48 to 13.10 dB. The state error in
  mismatch read 0.467 dB at worst (sample 8 of 10) against 0.41 dB with
  250 pH. Not adopted: the row stays missed, and the state error in
  mismatch would keep 0.03 dB of its 0.5 dB.
