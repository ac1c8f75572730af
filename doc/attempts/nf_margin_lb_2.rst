LB NF margin, attempt 2: a smaller emitter coil on Q4
=====================================================

Change
  The LB Q4 emitter coil Le4 from 400 to 300 pH, which puts more gain
  ahead of the steering array, so that its partition noise and the output
  node's own noise weigh less at the input. The coil's series resistance
  falls from 7.0 to 5.3 Ohm with it, so the replica emitter resistor RE4L
  in bias_mirror went from 1.78 to 0.95 um (53.3 to 31.6 Ohm, six times
  the coil's DC resistance), in the schematic and the drawn cell alike.
  RE4L had been left at six times a 500 pH coil when Le4 last fell, and Q4
  ran at 4.3 mA in place of 4 mA at typ.

Run
  ``signoff sim signoff/erraband.toml steps_lb sp_lb --corner
  typ,slow,slow_cold,fast --samples 0`` on a copy of commit 1b12cee with
  bias_mirror from its schematic, first with the coil alone and then with
  RE4L retracked; then ``signoff sim signoff/erraband.toml steps_lb
  --corner slow --samples 0`` on commit ced75e2 with every cell extracted.

Result
  With the coil alone, state 8 at slow read 5.06 dB. With RE4L retracked
  it read 5.00 dB at slow with every cell extracted, against 5.40 dB
  before, and the gain of state 0 at slow rose from 14.85 to 15.97 dB. At
  fast the gain at 28 GHz is 22.3 dB, and mu' stays at 1.15 or more at every
  corner (1.15 at slow, schematic bias mirror). The state
  error stays within 0.33 dB at every corner, the S11 of any state within
  -9.87 dB (fast), and the input P1dB at typ with both coils smaller
  (300 pH LB, 150 pH HB, RE4L not yet retracked) read -20.61 dBm against
  -20.62 dBm. Adopted in commit ced75e2. These runs hold the 32-unit LB
  array. With the 39-unit array merged (commit 571081e), state 8 at slow
  reads 5.08 dB and the state error in mismatch 0.387 dB at worst (steps_lb,
  single signoff sim runs, every cell extracted).
