LB NF margin, attempt 5: Q1's mirror fingers shortened
======================================================

Change
  MP1 keeps its 15 fingers of 4.8 um, with L from 0.3 to 0.21 um, which
  raises Q1's current by about a quarter (the IP's supply current at typ
  from 12.11 to 13.50 mA in HB mode). The row of the PMOS mirror keeps its
  footprint and its device count, so the extraction's numbering, and with
  it the fixed-seed draws of the later cells, stays as it was (failure
  notes, section 42). The drawn bias mirror ended SIGNOFF PASS.

Run
  On commit 0444efa with the change, every cell extracted:
  ``signoff sim signoff/erraband.toml steps_lb steps_hb sp_lb sp_hb model
  --corner typ,slow,slow_cold,fast --samples 0`` and ``signoff sim
  signoff/erraband.toml steps_lb steps_hb --corner typ`` (10 mismatch
  samples).

Result
  State 8 at slow read 5.35 dB (LB) and 5.73 dB (HB), against 5.48 and
  5.85 dB, so neither margin row is met. Every row of the sp, steps and
  model benches held at every corner: the IIP3 at fast rose to -8.65 dBm
  (LB) and -7.93 dBm (HB), the model's state rows read 0.41 dB (LB) and
  0.45 dB (HB, slow_cold) at worst, and the state error in mismatch
  0.38 dB (LB) and 0.34 dB (HB) at worst. Adopted, as it moves both bands
  0.12 dB further inside the specification's NF limits.
