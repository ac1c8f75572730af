HB gain states in mismatch, attempt 3: two instances a unit
===========================================================

Change
  Every unit of the HB array drawn in the schematic as two npn13G2 of Nx=1
  in parallel, each its own instance, so that the kit's area draw of 10 %
  an instance averages over 102 devices in place of 51. The unit counts,
  bypasses and switches stayed as they were. The drawn cell was not
  changed, so the run took cascode_hb from its schematic, and the same run
  of the present schematic served as the reference.

Run
  ``signoff sim signoff/erraband.toml steps_hb --corner typ`` with
  cascode_hb's layout key removed, once with one and once with two
  instances a unit, 10 mismatch samples each.

Result
  The spread of the state errors over the samples (standard deviation,
  states 1 to 8) went from 0.05, 0.08, 0.10, 0.12, 0.11, 0.12, 0.12 and
  0.14 dB to 0.04, 0.05, 0.06, 0.09, 0.10, 0.10, 0.13 and 0.15 dB, and the
  largest departure of a sample from nominal from 0.31 to 0.26 dB. The
  states 6 to 8 did not narrow. Without the drawn output bus the schematic
  cell is detuned (gain 11.1 and 14.6 dB at typ), so its nominal errors
  (0.71 and 0.38 dB) do not stand for the drawn cell. Not adopted.

Cause
  Ten samples set each spread to about 25 %, and the drawn cell's own
  samples in the CI run of commit 9803b47 spread by 0.23 dB in state 8
  against 0.14 dB for the same unit table from its schematic. Drawing two
  devices a unit would halve each device's current, which lowers its fT,
  and double the collector capacitance on the output node. That cell was
  not drawn or run.
