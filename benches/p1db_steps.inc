* =============================================================================
* p1db_steps.inc  Available-power staircase of the P1dB benches
* =============================================================================
* Written by python3 -m benches.p1db staircase from the step table of
* benches/p1db.py, which places its windows by the same table.
vlevel level 0 pwl(0 -200 0.1n -60 1.1n -60 1.2n -26 2.2n -26 2.3n -24 3.3n -24 3.4n -22
+ 4.4n -22 4.5n -20 5.5n -20 5.6n -18 6.6n -18 6.7n -16 7.7n -16 7.8n -14
+ 8.8n -14 8.9n -12 9.9n -12 10n -10 11n -10)
