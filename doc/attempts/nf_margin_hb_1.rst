HB NF margin, attempt 1: less current in Q4
===========================================

Change
  The Q4 replica mirrors of both bands (MP4L and MP4H) from 16 to 12
  fingers, 25 % less current density in Q4, so less partition noise in
  the steering array. The same change and run as the first LB attempt.

Run
  ``signoff sim signoff/erraband.toml steps_lb steps_hb --corner slow
  --samples 0`` on a copy of commit 1b12cee with bias_mirror from its
  schematic, with 16 and with 12 fingers.

Result
  State 8 at slow read 5.89 dB against 5.85 dB, and the gain of state 0
  fell from 12.49 to 11.35 dB. The array's share of F fell from 0.88 to
  0.85 while the shares of Lo (0.14 to 0.18) and of the cascode cell's
  resistors (0.17 to 0.20) rose against the lower gain. Not adopted.
