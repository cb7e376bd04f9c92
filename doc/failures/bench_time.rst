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

Where the conversion and sleep benches spend their time
-------------------------------------------------------

Both decks spend nearly all their time evaluating devices. perf on a running
conversion at tt put 62% of the samples in the PSP model, 17% in libm (pow,
log, exp, mostly called from it), 17% in ngspice itself and under 0.1% in the
control's co-simulation. The sleep deck gave the same split. The run time is
therefore the number of Newton iterations, which is the number of time points
times about three.

ngspice cuts trtol from 7 to 1 in any deck that holds an XSPICE device, and
both decks hold the control and its bridges. The time points were counted
with `.options acct` in copies of the decks that `signoff sim` wrote (extracted
detector pair, the other blocks' schematics, one frozen copy of the tree for
all of them), run with `ngspice -b`.

========================  =====  ============  ========  ========  ==========
run                       trtol  maximum step  accepted  rejected  iterations
========================  =====  ============  ========  ========  ==========
conversion, tt, 0-170 ns  1      12 ps         16845     1553      56186
conversion, tt, 0-170 ns  7      12 ps         14351     138       44490
conversion, tt, 0-170 ns  7      16 ps         10891     197       34464
sleep, ff_hot, 0.5 us     1      40 ps         58198     19177     233490
sleep, ff_hot, 0.5 us     3      40 ps         40842     14905     170670
sleep, ff_hot, 0.5 us     7      40 ps         30603     12046     133167
sleep, tt, 0.5 us         3      40 ps         39320     14168     162222
sleep, tt, 0.5 us         7      40 ps         29713     11575     127403
========================  =====  ============  ========  ========  ==========

Over the first 170 ns at trtol 1 the conversion's step was set by the error
estimate, at 10.1 ps on average against the 12 ps maximum, which is why a
larger maximum step saved nothing before. At trtol 7 the step sits at the
maximum. The held S/H outputs after the first burst (110 ns) moved by 13 to 18
uV in common and by at most 1 uV between the two sides for either change. The
sleep deck's step is set by the error estimate at every trtol (8.6 ps on
average at trtol 1, against its 40 ps maximum).

Sleep bench at trtol 7
----------------------

What failed
  With `set xtrtol=7`, sleep gave i_ua of 0.8528 uA at ff_hot and 0.1806 uA
  at tt (both at 85 C), against 0.8464 and 0.1715 uA, that is +6.5 and
  +9.1 nA. The limit for keeping a change was 10 nA. It needed 57% of the
  iterations at ff_hot.

Cause
  The sleep deck's step is set by the error estimate through the whole run,
  so the average supply current carries the integration error of the
  carrier's charge through the junctions. Both 0.1 us halves of the window
  moved alike (-850.6 and -853.6 nA against -843.7 and -847.6 nA at ff_hot),
  so it is not a change in settling.

Fix
  The sleep deck sets trtol to 3. i_ua moved by +1.3 nA at ff_hot and
  +2.2 nA at tt (0.8477 and 0.1737 uA), in 73% of the iterations at ff_hot.

The conversion deck now sets trtol back to 7 and runs with a 16 ps maximum
step, and the sleep deck sets trtol to 3. The CPU times below are user time
on a machine shared with other runs, so they scatter by about a fifth (the
same sleep deck took 435 s under `signoff sim` and 529 s under `ngspice -b`).
Conversions ran at -4 dBm in the high range, all with the extracted detector
pair and the other blocks' schematics. The first four rows come from one
frozen copy of the tree, the next three from a later copy with the reworked
S/H, comparator, phases and attenuator, and the last from a copy with the
comparator's late auto-zero phase wired in. Before and after ran side by side
on each later copy.

===================  ===================  ===================  ==========
run                  before               after                CPU saved
===================  ===================  ===================  ==========
conversion, tt       593 s, code 163,     466 s, code 163,     21%
                     1.1391 mW            1.1399 mW
conversion, ss_cold  733 s, code 165,     466 s, code 165,     36%
                     0.9990 mW            0.9998 mW
sleep, ff_hot        529 s, 0.8464 uA     388 s, 0.8477 uA     27%
sleep, tt            484 s, 0.1715 uA     431 s, 0.1737 uA     11%
conversion, tt       749 s, code 159,     449 s, code 159,     40%
                     1.3474 mW            1.3482 mW
sleep, ff_hot        552 s, 2.8714 uA     428 s, 2.8711 uA     22%
agreement, tt        800 s, code 163      512 s, code 163      36%
conversion, tt       653 s, code 163,     391 s, code 163,     40%
                     1.3253 mW            1.3261 mW
===================  ===================  ===================  ==========

The conversions, the agreement and the sleep row at 2.87 uA ran under `signoff
sim`, the other sleep runs under `ngspice -b` on the deck that `signoff sim`
wrote, except the tt baseline (`signoff sim`). In the agreement bench the 5 ns
conversion itself took 727 s before and 423 s after (ngspice's analysis time).
Setting trtol to 7 alone, with the 12 ps step, gave the same codes in 544 s
(tt, 1.1394 mW) and 549 s (ss_cold, 0.9993 mW). The reference power is
averaged over the time points, so p_ref_avg moves by up to 1% with the step
(83.6 against 84.4 uW at ss_cold), which is 0.8 uW of p_mw.
