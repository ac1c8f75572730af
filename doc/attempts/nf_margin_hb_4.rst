HB NF margin, attempt 4: more Q1 current and a smaller Q4 coil
==============================================================

Change
  The changes of the LB NF margin's attempts 3 and 4, which act on both
  bands: more current in Q1 (MP1 at 18, 21 or 22 fingers), and with 22
  fingers the HB Q4 emitter coil at 220 pH with RE4H retracked (0.975 um).

Run
  As in the LB attempt records 3 and 4.

Result
  HB state 8 at slow read 5.74 dB (18 fingers), 5.68 dB (22), 5.69 dB (21
  drawn, every cell extracted) and 5.61 dB (22 fingers with Le4 at
  220 pH), against 5.85 dB. The last left the LB IIP3 at fast below its
  stretch row (LB attempt 4), and 21 drawn fingers moved the HB array's
  mismatch draws (failure notes, section 42). None met 5.6 dB.
