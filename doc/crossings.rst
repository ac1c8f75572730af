=========
Crossings
=========

1. Corners
==========

The locked corners pair the slow process with low supply and the fast process
with high supply and cold. The supply and temperature ranges (1.35 to 1.65 V,
-40 to 85 C) and the separate passive and HBT corners of the kit also allow
the crossings below. ``make crossings`` runs the shortest bench of each block
(sp_lb and sp_hb for the signal path, codes for band_switch and bias_mirror,
function for the whole circuit) at each of them through
``crossings/crossings.toml``, a configuration that CI does not run. Its rows
repeat the specification's limits and the project's own.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 20 30

   * - Corner
     - MOS
     - vcc
     - Temperature
     - Passives and HBT
     - Reason
   * - slow_cold_high
     - ss
     - 1.65 V
     - -40 C
     - wcs
     - Slow and cold at the top of the supply range
   * - fast_hot_low
     - ff
     - 1.35 V
     - 85 C
     - bcs
     - Fast and hot at low supply
   * - fast_mos_wcs
     - ff
     - 1.65 V
     - -40 C
     - wcs
     - The fast corner with the passives and HBT at their worst
   * - slow_mos_bcs
     - ss
     - 1.35 V
     - 85 C
     - bcs
     - The slow corner with the passives and HBT at their best

2. Results
==========

The table gives the worst figure over the four crossings, from the ``make
crossings`` run of 2026-12-22 on commit 36ba68e, which ended SIGNOFF PASS.
Every bench held the die's ground network, the stage ground pins and the
split supply. The four drawn cells were simulated from their extracted
layouts, the cascodes and coils from the schematic. An earlier run with an
ideal ground, before the ground pins, also met every row (worst S11
-11.1 dB LB and -9.8 dB HB, gain 20.6 dB LB and 16.1 dB HB, all at
slow_mos_bcs). No block stopped working and no row was missed, so no
crossing became a row of the locked configuration.

.. list-table::
   :header-rows: 1
   :widths: 25 20 15 20 20

   * - Row
     - Limit
     - Worst
     - Corner
     - Range over the crossings
   * - gain_lb
     - at least 12 dB
     - 20.5 dB
     - slow_mos_bcs
     - 20.5 to 21.6 dB
   * - gain_hb
     - at least 10 dB
     - 15.6 dB
     - slow_mos_bcs
     - 15.6 to 18.4 dB
   * - nf_lb
     - at most 5.5 dB
     - 2.97 dB
     - slow_mos_bcs
     - 2.58 to 2.97 dB
   * - nf_hb
     - at most 6 dB
     - 3.25 dB
     - slow_mos_bcs
     - 2.91 to 3.25 dB
   * - s11_lb
     - at most -6 dB
     - -11.9 dB
     - slow_mos_bcs
     - -13.6 to -11.9 dB
   * - s11_hb
     - at most -6 dB
     - -10.9 dB
     - slow_mos_bcs
     - -14.0 to -10.9 dB
   * - rejection_lb
     - at least 6 dB
     - 13.0 dB
     - slow_mos_bcs
     - 13.0 to 23.2 dB
   * - rejection_hb
     - at least 6 dB
     - 11.7 dB
     - slow_mos_bcs
     - 11.7 to 12.4 dB
   * - mu_lb, mu_hb
     - above 1
     - 1.0001
     - fast_hot_low
     - 1.0001 to 1.0004
   * - function (margin)
     - at least 0 dB
     - 5.6 dB
     - slow_mos_bcs
     - 5.6 to 8.3 dB
   * - startup
     - at most 20 ns
     - 8.1 ns
     - slow_cold_high
     - 5.3 to 8.1 ns
   * - band_change
     - at most 20 ns
     - 5.5 ns
     - slow_cold_high
     - 3.9 to 5.5 ns
   * - standby_current
     - at most 0.15 mA
     - 0.084 mA
     - fast_mos_wcs
     - 0.082 to 0.084 mA
   * - off_device_vce
     - at most 1.6 V
     - 1.20 V
     - fast_hot_low
     - 1.17 to 1.20 V
   * - vcc_overshoot
     - at most 50 mV
     - 25.7 mV
     - slow_cold_high
     - 21.8 to 25.7 mV
