LB gain states in mismatch, attempt 1: 39 output-side units
===========================================================

Change
  The LB array grown from 32 to 39 output-side units: 16 fixed units and
  groups of 4, 3, 4, 3, 2, 3, 2 and 2, so that states 0 to 8 hold 39, 35,
  32, 28, 25, 23, 20, 18 and 16 units (62 HBTs). The drawn row keeps its
  5.8 um pitch and holds slots -31 to -1 and 1 to 31. Slot zero is left
  empty, because with 62 units no other gap lets every base line, the dump
  lines included, sum to slot zero. The buses, base tracks, Metal5 planes
  and substrate taps follow the row ends, and the switch block and the
  output block moved out by six slots on their sides. Each group's switches
  take their width from the row (4 um for a group of four), and Pfix has
  two fingers of 8 um. The output node's extracted wiring (``signoff
  extract signoff/cascode_lb.toml cascode_lb``) grew from 97 to 118 fF,
  and with the seven more collectors the sp_lb gain peak at
  typ fell from 27.5 to 26.5 GHz. LB Lo went from 155 to 133 pH in the top
  level and the cell bench, which puts the peak back at 27.5 GHz (27.54
  against 27.52 GHz, fitted through the three highest sweep points). HB
  unchanged.

Run
  ``make netlists layouts`` and ``signoff run signoff/cascode_lb.toml``
  (SIGNOFF PASS: DRC clean, LVS matched, the bypass fault caught by LVS,
  step8 -8.21 dB at typ, -8.38 dB at slow, -8.35 dB at slow_cold and
  -8.13 dB at fast). Then ``signoff sim signoff/erraband.toml steps_lb
  --corner typ -j 3`` with its 10 mismatch samples, ``signoff sim
  signoff/erraband.toml sp_lb steps_lb --corner slow,slow_cold,fast
  --samples 0 -j 3`` and ``signoff sim signoff/erraband.toml sp_lb
  --corner typ,fast -j 3`` with its samples. Every drawn cell was
  extracted, and the decoder ran from its gate netlist. The 32-unit
  figures below come from the same benches on commit aa78326.

Result
  Nominal state error 0.14 dB at typ, against 0.28 dB at 32 units. The
  nominal errors of states 1 to 8 at typ are listed below, in dB.

  ========  =====  =====  =====  =====  =====  =====  =====  =====
  Units     1      2      3      4      5      6      7      8
  ========  =====  =====  =====  =====  =====  =====  =====  =====
  32        +0.05  +0.02  +0.28  +0.07  +0.18  +0.20  +0.11  -0.12
  39        -0.04  +0.12  -0.10  -0.12  +0.14  -0.08  +0.00  -0.01
  ========  =====  =====  =====  =====  =====  =====  =====  =====

  The ten mismatch samples at typ read the state errors below, all within
  0.5 dB. Adopted.

  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
  Sample  1      2      3      4      5      6      7      8      9      10
  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
  dB      0.21   0.38   0.20   0.29   0.22   0.15   0.21   0.15   0.24   0.19
  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

  The highest NF over the gain states at typ is 3.82 dB (3.68 to 3.90 dB
  over the samples). The LB gain at typ fell from 18.44 to 17.28 dB, with
  NF 2.90 dB, S11 -13.4 dB and rejection 26.2 dB. At slow the gain fell
  from 14.85 to 13.58 dB, and state 8's NF rose from 5.40 to 5.48 dB
  against the 5.5 dB limit. Every row that reads sp_lb or steps_lb holds
  at every corner that was run, the mismatch rows of sp_lb included. The
  same sp_lb run at typ with every cell from its schematic (``--schematic``)
  put the peak gain at
  17.60 dB with 32 units and Lo 155 pH and at 17.02 dB with 39 units and
  Lo 139 pH, so about half of the loss comes with the units themselves
  and not with the longer bus.

  The planted fault of the LB state error row (a dump-side unit of group
  0 wired to the output) was applied to a copy of the tree and built with
  ``make netlists layouts``. ``signoff sim signoff/erraband.toml steps_lb
  --corner typ --samples 0`` then read
  0.52 dB, with states 5 and 8 at +0.52 dB, so the row still catches it,
  by 0.02 dB.
