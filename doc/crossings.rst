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
crossings`` run of 2026-12-22, which ended SIGNOFF PASS. The four drawn cells
were simulated from their extracted layouts, the cascodes and coils from the
schematic. An earlier run on the schematic alone, before Lsh went to 1.3 nH,
also met every row (worst S11 -9.9 dB LB and -9.8 dB HB, gain 20.2 dB LB and
16.5 dB HB, all at slow_mos_bcs). No block stopped working and no row was
missed, so no crossing became a row of the locked configuration.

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
     - 20.6 dB
     - slow_mos_bcs
     - 20.6 to 21.6 dB
   * - gain_hb
     - at least 10 dB
     - 16.1 dB
     - slow_mos_bcs
     - 16.1 to 19.0 dB
   * - nf_lb
     - at most 5.5 dB
     - 2.97 dB
     - slow_mos_bcs
     - 2.58 to 2.97 dB
   * - nf_hb
     - at most 6 dB
     - 3.21 dB
     - slow_mos_bcs
     - 2.87 to 3.21 dB
   * - s11_lb
     - at most -6 dB
     - -11.1 dB
     - slow_mos_bcs
     - -12.8 to -11.1 dB
   * - s11_hb
     - at most -6 dB
     - -9.8 dB
     - slow_mos_bcs
     - -12.6 to -9.8 dB
   * - rejection_lb
     - at least 6 dB
     - 12.5 dB
     - slow_mos_bcs
     - 12.5 to 23.2 dB
   * - rejection_hb
     - at least 6 dB
     - 11.5 dB
     - slow_mos_bcs
     - 11.5 to 12.5 dB
   * - mu_lb, mu_hb
     - above 1
     - 1.0001
     - fast_hot_low
     - 1.0001 to 1.0003
   * - function (margin)
     - at least 0 dB
     - 6.2 dB
     - slow_mos_bcs
     - 6.2 to 8.8 dB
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
     - 26.3 mV
     - slow_cold_high
     - 22.1 to 26.3 mV
