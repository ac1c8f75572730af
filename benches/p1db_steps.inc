* =============================================================================
* p1db_steps.inc  Available-power staircase of the P1dB benches
* =============================================================================
* -60 to -10 dBm in 2 dB steps of 1.5 ns, first step at 1 ns; benches/p1db.py
* reads the same timing. The first step sits over 20 dB below compression and
* sets the reference gain. The staircase stops at -10 dBm, 6 dB past the
* highest compression point seen, as the steps beyond it took most of the
* run's time.
vlevel level 0 pwl(0 -200 0.9n -200 1.0n -60 2.4n -60 2.5n -58 3.9n -58 4.0n -56 5.4n -56
+ 5.5n -54 6.9n -54 7.0n -52 8.4n -52 8.5n -50 9.9n -50 10.0n -48 11.4n -48
+ 11.5n -46 12.9n -46 13.0n -44 14.4n -44 14.5n -42 15.9n -42 16.0n -40 17.4n -40
+ 17.5n -38 18.9n -38 19.0n -36 20.4n -36 20.5n -34 21.9n -34 22.0n -32 23.4n -32
+ 23.5n -30 24.9n -30 25.0n -28 26.4n -28 26.5n -26 27.9n -26 28.0n -24 29.4n -24
+ 29.5n -22 30.9n -22 31.0n -20 32.4n -20 32.5n -18 33.9n -18 34.0n -16 35.4n -16
+ 35.5n -14 36.9n -14 37.0n -12 38.4n -12 38.5n -10)
