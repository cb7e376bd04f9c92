Shorter benches that moved their figures
========================================

We tried to cut the CPU time of the sleep, detector_mismatch and sh_slew
benches without moving their figures. Every run below used the extracted
detector pair and the schematics of the other blocks (signoff sim, one corner
a run). The 8 ps runs and their 5 ps references used the range net with its
8.15 um shunt capacitor, and the other runs the earlier 9.9 um one. A change
was to be kept only if sleep.i_ua moved by under 10 nA, offset_mv and
static_mv by under 0.02 mV with the slope within 1%, and slew_mv_ns by under
2%, at tt, ss_cold and ff_hot. An 8 ps maximum step was kept in
detector_mismatch and sh_slew.

Sleep bench at 0.3 us
---------------------

What failed
  The sleep bench stopped at 0.3 us and averaged over 0.1 to 0.3 us gave
  i_ua of 0.042, -0.173 and 0.747 uA at tt, ss_cold and ff_hot (85 C),
  against 0.167, 0.018 and 0.816 uA from the 0.5 us bench. It took 219, 207
  and 227 s against 357, 338 and 415 s.

Cause
  The supply current is still settling. A copy of the 0.5 us deck with one
  measure per PA_EN period gave these averages (uA, positive into VDD):

  ========  ==========  ==========  ==========  ==========
  corner    0.1-0.2 us  0.2-0.3 us  0.3-0.4 us  0.4-0.5 us
  ========  ==========  ==========  ==========  ==========
  tt        -0.051      0.133       0.163       0.170
  ss_cold   -0.305      -0.042      0.010       0.027
  ff_hot    0.689       0.804       0.814       0.816
  ========  ==========  ==========  ==========  ==========

  The first period also holds the CLK50K edge at 100 ns. Even 0.2 to 0.3 us
  alone reads 34, 61 and 12 nA below the present figure. Note that at tt and
  ss_cold the last two periods still differ by 7 and 17 nA, so the 0.3 to
  0.5 us figure is not settled there either. The earlier check that 0.3 to
  0.5 us, 0.5 to 1.0 us and 1.0 to 1.5 us agree within 3 nA was made at
  ff_hot only, which is the corner that sets the row.

Fix
  The bench keeps its 0.5 us run and its 0.3 to 0.5 us window.

Compressed time line of detector_mismatch
-----------------------------------------

What failed
  Moving the measured windows closer to the window opening and to the 10%
  step moves the slope by far more than 1%. In the 5 ps records of five tt
  mismatch samples, windows at 20 to 25 ns and 40 to 45 ns gave offsets
  within 0.011 mV of the present ones but slopes 6.7% to 9.8% high.

Cause
  Each detector output still rises by about 0.12 mV/ns at 25 ns and
  0.06 mV/ns at 45 ns, and the rest still drifts by about 0.3 mV/ns between
  5 and 10 ns. The 10% step adds only about 4 mV, so an error of a few tenths
  of a millivolt in either increment is several percent of the slope.

Fix
  The time line is unchanged, and the maximum step went from 5 ps to 8 ps
  instead. At tt, ss_cold and ff_hot and in five tt samples the offset moved
  by +0.006 mV, static_mv by under 0.001 mV and the slope by +0.42%, in 64% of
  the CPU time. A 10 ps step halved the time but moved the slope by +0.7%,
  +1.1% and +1.1% at tt, ss_cold and ff_hot.

sh_slew started 50 ns sooner
----------------------------

What failed
  With the 5 ns burst at 51 ns instead of 101 ns, and the hold and the second
  burst drawn in to match (160 ns in all), slew_mv_ns was 226.8, 266.3 and
  201.3 mV/ns at tt, ss_cold and ff_hot against 221.5, 258.6 and
  206.6 mV/ns, that is +2.4%, +3.0% and -2.6%.

Cause
  The base bias has not settled from the operating point by 50 ns. The
  detector's rest drifts by 2.6 mV over the 9 ns before the burst, against
  0.06 to 0.73 mV at 100 ns, and the follower starts from a different level.

Fix
  The burst stays at 101 ns.

The 8 ps step of sh_slew moved slew_mv_ns by -1.7%, -1.4% and -1.4% at tt,
ss_cold and ff_hot (326.6, 375.5 and 303.4 mV/ns against 332.2, 380.7 and
307.7 mV/ns), in 64% of the CPU time. A 10 ps step moved it by -2.5% to -2.7%.
