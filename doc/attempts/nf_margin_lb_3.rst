LB NF margin, attempt 3: more current in Q1
===========================================

Change
  Q1's replica mirror MP1 from 15 to more fingers, for more current in Q1,
  whose share of F is the largest in every state (0.68 LB, 0.75 HB at
  slow). Q1 is shared by both bands. The 39-unit LB array and the 400 pH
  LB Le4 stood.

Run
  ``signoff sim signoff/erraband.toml steps_lb sp_lb steps_hb sp_hb
  --corner slow,fast --samples 0`` and the model bench at fast and typ, on
  copies of commit d59a3fd with bias_mirror from its schematic and MP1 at
  18 and at 22 fingers. Then MP1 drawn with 21 fingers on commit 0444efa
  (bias_mirror SIGNOFF PASS), with every cell extracted:
  ``signoff sim signoff/erraband.toml steps_lb steps_hb sp_lb sp_hb model
  --corner typ,slow,slow_cold,fast --samples 0`` and ``signoff sim
  signoff/erraband.toml steps_lb steps_hb --corner typ`` (10 mismatch
  samples), and ``signoff sim signoff/erraband.toml p1db_lb p1db_hb
  function --corner typ --samples 0`` on the 22-finger copy.

Result
  State 8 at slow against 5.48 dB (LB) and 5.85 dB (HB) with 15 fingers:
  5.37 and 5.74 dB at 18, 5.29 and 5.68 dB at 22, 5.31 and 5.69 dB with 21
  drawn. The IIP3 at fast rose from -9.24 to -8.42 dBm (LB) and from -8.56
  to -7.67 dBm (HB) with 21 drawn, and every row of the sp, steps and model
  benches held at every corner. At 22 fingers the IP1dB at typ read
  -21.51 dBm (LB) and -19.94 dBm (HB), and the supply power 20.6 mW (LB)
  and 21.9 mW (HB) against 24 mW. In the mismatch run with 21 fingers
  drawn the HB state error read 0.557 dB in sample 9 of 10, against
  0.330 dB at worst on commit 0444efa. Not adopted in this form (failure
  notes, section 42).
