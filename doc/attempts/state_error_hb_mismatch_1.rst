HB gain states in mismatch, attempt 1: unit groups moved to the measured steps
===============================================================================

Change
  The HB array's groups from 3, 3, 2, 3, 2, 2, 2, 2 to 3, 3, 3, 2, 2, 2, 2, 2
  units, so that state 3 holds 23 output-side units in place of 24, the
  count nearest the transistors' own step there. In cascode_hb's row the
  labels of groups 2 and 3 were swapped, which keeps every output-side set
  centred on Q4. Applied to commit 8997dea, LB unchanged. The drawn cell
  stayed DRC clean and LVS matched, and its configuration passed.

Run
  ``signoff sim signoff/erraband.toml steps_hb --corner typ``, which also
  runs the row's 10 mismatch samples, all cells extracted.

Result
  Nominal state errors at typ +0.04, +0.01, -0.11, +0.08, +0.20, +0.25,
  +0.20 and +0.03 dB (state 3 from +0.27 to -0.11 dB). Samples 1 and 9
  read 0.63 and 0.52 dB against 0.5 dB, the others 0.14 to 0.35 dB. Not
  adopted.

Cause
  With its output shorted the cell's states follow the unit areas within
  0.11 dB, so the transistors' extra depth of up to 0.3 dB comes from the
  output node. Its conductance at 39 GHz rises by 1.36 mS from state 0 to
  state 8, about 1.6(1 - f) + 1.7 f(1 - f) mS for an output share f. At 32
  units one unit is 0.3 to 0.6 dB, which leaves up to 0.25 dB of nominal
  error in states 5 to 7 whatever the counts. The mismatch part grows with
  the state, from 0.04 dB (state 1) to 0.23 dB (state 8) in standard
  deviation over the samples of the CI run of commit 9803b47, because the
  13 fixed units as a set are compared with the dumped ones in every state.
  Samples 1 and 9 are those where that set's mean area is off by about
  2 sigma.
