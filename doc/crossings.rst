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

The table below gives the worst figure over the four crossings from the
``make crossings`` run of 2026-12-24 on a clean clone of commit 8bd05a4
(the circuit of the CI run of commit 6ef71e9), with every drawn cell
extracted, the die's ground network, the stage ground pins and the split
supply. It ended SIGNOFF FAIL on one row. Start-up reads 21.2 to 27.2 ns
against 20 ns, as at the locked corners, since the function bench times it
against each mode's settled operating point (failure notes, section 44).
The row stands on signoff/pending for the crossings as for the IP. Every
other row is met, and no crossing is worse than the locked corners by
enough to become a row of its own. The four rows of the codes bench
(standby_current, off_device_vce, vcc_overshoot and reverse_veb) come
instead from one ``signoff sim`` run of that bench at the four crossings on
commit 0e277f3, whose cascodes hold the off Q4's collector with Rmid1 and
Rmid2 and whose codes bench sets no shunt on any node (failure notes,
section 45). There the off Q4 reads at most 0.93 V, and Q1 in standby
sets off_device_vce.

.. list-table::
   :header-rows: 1
   :widths: 22 18 13 18 19 10

   * - Row
     - Limit
     - Worst
     - Corner
     - Range over the crossings
     - Status
   * - gain_lb
     - at least 12 dB
     - 16.83 dB
     - slow_mos_bcs
     - 16.83 to 18.19 dB
     - met
   * - gain_hb
     - at least 10 dB
     - 14.85 dB
     - slow_mos_bcs
     - 14.85 to 17.49 dB
     - met
   * - nf_lb
     - at most 5.5 dB
     - 3.028 dB
     - slow_mos_bcs
     - 2.634 to 3.028 dB
     - met
   * - nf_hb
     - at most 6 dB
     - 3.161 dB
     - slow_mos_bcs
     - 2.888 to 3.161 dB
     - met
   * - s11_lb
     - at most -6 dB
     - -13.21 dB
     - slow_mos_bcs
     - -14.28 to -13.21 dB
     - met
   * - s11_hb
     - at most -6 dB
     - -11.57 dB
     - slow_mos_bcs
     - -14.99 to -11.57 dB
     - met
   * - rejection_lb
     - at least 6 dB
     - 20.44 dB
     - slow_mos_bcs
     - 20.44 to 29.66 dB
     - met
   * - rejection_hb
     - at least 6 dB
     - 19.48 dB
     - fast_mos_wcs
     - 19.48 to 19.82 dB
     - met
   * - mu_lb
     - at least 1
     - 1
     - fast_hot_low
     - 1 to 1
     - met
   * - mu_hb
     - at least 1
     - 1
     - slow_cold_high
     - 1 to 1
     - met
   * - function
     - at least 0 dB
     - 4.624 dB
     - slow_mos_bcs
     - 4.624 to 5.686 dB
     - met
   * - startup
     - at most 20 ns
     - 27.2 ns
     - slow_cold_high
     - 21.2 to 27.2 ns
     - missed
   * - band_change
     - at most 20 ns
     - 6.4 ns
     - fast_mos_wcs
     - 4.4 to 6.4 ns
     - met
   * - standby_current
     - at most 0.15 mA
     - 0.102 mA
     - fast_hot_low
     - 0.1007 to 0.102 mA
     - met
   * - off_device_vce
     - at most 1.6 V
     - 1.213 V
     - fast_hot_low
     - 1.207 to 1.213 V
     - met
   * - vcc_overshoot
     - at most 50 mV
     - 34.87 mV
     - fast_mos_wcs
     - 24.45 to 34.87 mV
     - met
   * - reverse_veb
     - at most 1 V
     - 0.7048 V
     - slow_cold_high
     - 0.5274 to 0.7048 V
     - met
   * - state_error_lb
     - at most 0.5 dB
     - 0.1791 dB
     - slow_mos_bcs
     - 0.1476 to 0.1791 dB
     - met
   * - phase_spread_lb
     - at most 5 deg
     - 1.591 deg
     - slow_mos_bcs
     - 1.124 to 1.591 deg
     - met
   * - nf_states_lb
     - at most 5.5 dB
     - 3.882 dB
     - slow_mos_bcs
     - 3.579 to 3.882 dB
     - met
   * - state_error_hb
     - at most 0.5 dB
     - 0.2613 dB
     - slow_mos_bcs
     - 0.2032 to 0.2613 dB
     - met
   * - phase_spread_hb
     - at most 5 deg
     - 1.813 deg
     - slow_cold_high
     - 0.9874 to 1.813 deg
     - met
   * - nf_states_hb
     - at most 6 dB
     - 4.05 dB
     - slow_mos_bcs
     - 3.713 to 4.05 dB
     - met

3. Earlier runs
===============

The ``make crossings`` run of 2026-12-22 on commit 36ba68e, before the gain
steps and with the cascodes and coils from the schematic, ended SIGNOFF
PASS with the results below. Its start-up figures were read against a
reference that had not settled. An earlier run with an
ideal ground, before the ground pins, also met every row (worst S11
-11.1 dB LB and -9.8 dB HB, gain 20.6 dB LB and 16.1 dB HB, all at
slow_mos_bcs).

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
