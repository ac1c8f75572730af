LB NF margin, attempt 4: more Q1 current and smaller Q4 coils
=============================================================

Change
  MP1 at 22 fingers (attempt 3) with the Q4 emitter coils at 350 pH (LB)
  and 220 pH (HB), each replica emitter resistor retracked to six times
  its coil's DC resistance (RE4L 1.155 um, RE4H 0.975 um).

Run
  ``signoff sim signoff/erraband.toml steps_lb sp_lb steps_hb sp_hb model
  --corner slow,fast --samples 0`` on a copy of commit d59a3fd with
  bias_mirror from its schematic.

Result
  State 8 at slow read 5.102 dB (LB) and 5.612 dB (HB), each just above its
  row, and the LB IIP3 at fast -10.47 dBm against the stretch row's
  -10 dBm. Not adopted: the coil that the NF margin needs costs the IIP3
  at fast, as in attempt 2.
