HB gain states in mismatch, attempt 2: 37 output-side units
===========================================================

Change
  The HB array grown from 32 to 37 output-side units: 15 fixed units and
  groups of 4, 3, 3, 3, 3, 2, 2 and 2, so that states 0 to 8 hold 37, 33,
  30, 27, 24, 21, 19, 17 and 15 units. The drawn row holds 59 units at
  the same pitch (slots -31 to -3 and 3 to 32), with every output-side set
  centred on Q4. The longer output bus moved the gain peak to 38.25 GHz,
  and HB Lo went from 70 to 65 pH. LB unchanged.

Run
  ``signoff run signoff/cascode_hb.toml`` (SIGNOFF PASS, step8 -8.17 dB at
  typ and -8.34 dB at fast), then ``signoff sim signoff/erraband.toml
  steps_hb --corner typ`` with its 10 mismatch samples and ``sp_hb --corner
  typ``, all cells extracted.

Result
  Nominal state error 0.14 dB at typ. The samples read 0.22, 0.25, 0.13,
  0.18, 0.27, 0.22, 0.22, 0.18, 0.18 and 0.41 dB, all within 0.5 dB. The
  HB gain at typ fell from 16.71 to 15.86 dB, with NF 3.09 dB, S11
  -12.7 dB and rejection 20.3 dB. Adopted.
