Model detection error at the bottom of the ranges
=================================================

What failed
  model_error (-0.8 to +0.8 dB) is missed at every corner by the model bench.
  With the extracted detector pair and the other blocks' schematics
  (``signoff sim signoff/weydet.toml model --corner tt,ss_cold,ff_hot -j 2``)
  err_db is +1.11 dB at tt, +1.50 dB at ss_cold and -1.28 dB at ff_hot. The
  same run with ``--schematic`` gives the same three figures. Every worst case
  is at the bottom of the high range (-4 or -3.75 dBm) with 5% duty, at 10 MHz
  (5 ns bursts, a 2.6 to 3.2 ns window) except at tt, where the extracted run
  peaks at 6.18 MHz and the schematic run at 212 kHz. Without the random terms
  the error (sys_db) is 0.36, 0.62 and 0.36 dB, so model_systematic is met.
  model_error_stretch is missed with it.

Cause
  The random terms are too large against the base amplitude at the bottom of
  the ranges. The model adds them as one decision offset at the S/H outputs,
  so the pair's 1.5 mV acts at the input while the comparator residual and the
  noise are divided by the detector's slope in the window. At the worst cases
  of the extracted run, referred to the base (mV, and the root sum square as a
  share of the base amplitude):

  =======  =====  =====  ====  ==========  =====  =====
  Corner   Base   Slope  Pair  Comparator  Noise  Sum
  =======  =====  =====  ====  ==========  =====  =====
  tt       30.0   0.450  1.5   1.11        2.01   9.2%
  ss_cold  28.7   0.225  1.5   2.22        2.14   11.9%
  ff_hot   32.9   0.338  1.5   1.48        2.89   10.9%
  =======  =====  =====  ====  ==========  =====  =====

  The architecture's error budget (Error budget at the worst point) assumed
  43 mV at the base, a slope of 0.45 in a 2.5 ns window and 0.6 mV of noise
  at the input. Two things are different in the circuit. The high range
  divides the base signal by 2.52 at tt, not by 2 (``|T_rf|`` 0.747 low and
  0.297 high, from the attenuator's AC run), so -4 dBm high puts 30 mV on the
  base where -10 dBm low puts 38 mV. The noise at the S/H outputs, 3-sigma
  over the auto-zero's double sampling and taken from .noise (an estimate),
  is 0.5 to 1.0 mV, and the short window at ss_cold halves the slope. Note
  that the systematic part alone uses 0.62 dB of the 0.8 dB at ss_cold.

Attempts
  Every attempt was run in a copy of the project with ``make layout`` and
  then the model bench at tt, ss_cold and ff_hot. Attempts 1 and 2 use the
  extracted detector pair:
  ``signoff sim signoff/weydet.toml model --corner tt,ss_cold,ff_hot -j 2``.
  Attempt 3 changes the drawn pair, so it and the present design were run
  with every block's schematic:
  ``signoff sim signoff/weydet.toml model --corner tt,ss_cold,ff_hot -j 2 --schematic``.
  All figures below are the model's, fitted to those block simulations.

  1. The high range's shunt capacitor (xcp in the range net) goes from
     9.9u x 9.9u (149 fF) to 8.15u x 8.15u (101 fF), so the high range halves
     the base signal at tt. The source impedance of the RF path sets the
     ratio as much as C_S does, so the size was found with an AC run of the
     model bench's attenuator deck (RF lines only, tt, ngspice on the bench's
     netlist): 8.2u gave a ratio of 2.013, 8.0u gave 1.959 and 8.15u gave
     1.999.
  2. As attempt 1, with C_S (xcs) raised from 9u x 9u (123 fF) to 12u x 12u
     (218 fF) and xcp at 9.03u x 9.03u (124 fF) to keep the high range at
     half (9.2u gave 2.043, 9.0u gave 1.993, and the bench's tt run read
     2.001).
  3. As attempt 1, with the pair's base bias resistors (xrbrf and xrbtn)
     raised from 10 kohm (rppd 0.5u x 19u) to 40 kohm (0.5u x 78.5u), to move
     the base node's noise corner below the auto-zero's double sampling.

  =======  =========  =======  ======  ======  ======================  =========  =======  =====  ===========  ===============
  Design   Pair       Corner   err_db  sys_db  Worst case              Window ns  base_mv  slope  pair_out_mv  noise_3sigma_mv
  =======  =========  =======  ======  ======  ======================  =========  =======  =====  ===========  ===============
  present  extracted  tt       +1.11   +0.36   -4dBm,high,6.18MHz,5%   6.0        30.0     0.450  0.67         0.90
  present  extracted  ss_cold  +1.50   +0.62   -3.75dBm,high,10MHz,5%  2.6        28.7     0.225  0.34         0.48
  present  extracted  ff_hot   -1.28   +0.36   -3.75dBm,high,10MHz,5%  3.2        32.9     0.338  0.51         0.98
  present  schematic  tt       +1.11   +0.37   -4dBm,high,212kHz,5%    233.7      30.1     0.499  0.75         1.03
  present  schematic  ss_cold  +1.50   +0.62   -3.75dBm,high,10MHz,5%  2.6        28.8     0.228  0.34         0.48
  present  schematic  ff_hot   -1.28   +0.37   -3.75dBm,high,10MHz,5%  3.2        33.0     0.342  0.51         0.99
  1        extracted  tt       +0.86   +0.36   -3.75dBm,high,50kHz,5%  997.9      38.9     0.579  0.87         0.89
  1        extracted  ss_cold  +1.30   +0.56   -4dBm,high,10MHz,5%     2.6        35.4     0.253  0.38         0.48
  1        extracted  ff_hot   -1.05   +0.34   -10dBm,low,10MHz,5%     3.2        38.1     0.367  0.55         0.98
  2        extracted  tt       +0.92   +0.42   -4dBm,high,80.9kHz,10%  1233.4     39.4     0.590  0.88         0.86
  2        extracted  ss_cold  +1.48   +0.86   -4dBm,high,10MHz,5%     2.6        36.3     0.249  0.37         0.45
  2        extracted  ff_hot   +0.90   +0.36   -10dBm,low,50kHz,5%     998.2      39.9     0.542  0.81         1.00
  3        schematic  tt       +1.25   +0.62   -4dBm,high,10MHz,5%     2.9        37.7     0.343  0.51         0.73
  3        schematic  ss_cold  +2.26   +1.59   -4dBm,high,10MHz,5%     2.6        35.4     0.245  0.37         0.47
  3        schematic  ff_hot   +1.04   +0.42   -10dBm,low,50kHz,5%     998.2      38.6     0.570  0.86         1.22
  =======  =========  =======  ======  ======  ======================  =========  =======  =====  ===========  ===============

  The range ratio (``|T_rf|`` low over high) and the peak base signal at the
  top of the high range (``|T_rf|`` high times 320 mV, in mV) come from each run's
  attenuator AC results:

  =======  ========  =============  ============  ======  ===========  ==========
  Design   Ratio tt  Ratio ss_cold  Ratio ff_hot  Top tt  Top ss_cold  Top ff_hot
  =======  ========  =============  ============  ======  ===========  ==========
  present  2.52      2.67           2.37          95      88           101
  1        2.00      2.11           1.90          120     112          126
  2        2.00      2.15           1.87          125     115          135
  3        2.02      2.13           1.93          120     112          126
  =======  ========  =============  ============  ======  ===========  ==========

  The noise of a given window quoted below was integrated from each run's
  .noise results in the same way as the model does.

  Attempt 1 lifts the base at the worst case by 23 to 30% and improves every
  corner, by 0.25 dB at tt, 0.20 dB at ss_cold and 0.23 dB at ff_hot. The
  worst case at ff_hot moves to the bottom of the low range (-10 dBm, 38 mV),
  which the change leaves as it was, and the worst case at tt moves to
  50 kHz, where the slope is 0.58 and the noise, sampled 1 us apart, is
  0.89 mV. The range ratio still spreads from 1.90 to 2.11 over the corners,
  because the shunt switch and the RF path's source impedance move with them.

  Attempt 2 adds only 4% to the base signal (``|T_rf|`` low 0.747 to 0.781 at
  tt), because the RF path's own source impedance takes the rest. The noise
  falls by about 7% (0.76 to 0.70 mV for a 2.9 ns window at tt), but the
  systematic error of 5 ns bursts at ss_cold rises to 0.86 dB, which breaks
  model_systematic, and it depends on the carrier phase at release. The heavier
  load also drops the RF path's output in the high range (0.669 to 0.624 of
  the EMF at tt, against 0.705 in attempt 1).

  Attempt 3 lowers the noise of a 2.9 ns window by only 4% (0.76 to 0.73 mV
  at tt, against the present schematic), and the front end's total output
  noise rises from 209 to 252 uV rms at tt, mostly between 1 and 100 MHz.
  A window of 1 us therefore sees more (0.88 to 1.03 mV at tt, 1.03 to
  1.20 mV at ff_hot), so the base node's noise is not set by its kT/C alone.
  The systematic error of 5 ns bursts rises at every corner, to 1.59 dB at
  ss_cold, which breaks model_systematic. The base node's time constant grows
  from about 1.4 ns to 5.4 ns, which is the likely reason, though this was
  not isolated.

Costs not yet simulated
  These are estimates from the attenuator AC results. The transistor benches
  were not run.

  - Attempt 1 raises the base's peak at the top of the high range by about
    25 mV (to 126 mV at ff_hot, inside base_swing's 160 mV) and lightens the
    RF path's load in the high range. It needs base_swing, base_headroom,
    review_follower_slew, the three conversion rows and model_agreement
    rerun.
  - Attempt 2 adds 95 fF to each of the two C_S and slows the base node
    (10 kohm with about 230 fF). It needs the rows of attempt 1 and wake
    rerun, and it already misses model_systematic.
  - Attempt 3 needs the detector pair redrawn (78.5u resistors in place of
    19u), its extraction and its own configuration rerun, and
    detector_mismatch, wake, base_headroom, the conversion rows and
    model_agreement rerun. The base's DC drop from the npn's base current
    grows fourfold. It already misses model_systematic.

  The rest's return time (carry_pct at 10 MHz and 50% duty) stays under
  0.02% in every run.

Status
  No attempt brings err_db within -0.8 to +0.8 dB at all three corners, so
  model_error stays open. The best attempt is attempt 1, with +0.86, +1.30
  and -1.05 dB, and it is taken into the design: the high range now halves
  the base signal, as the range net was meant to. Its rows were run again on
  this revision (signoff sim, extracted pair): base_swing 114 to 129 mV and
  base_headroom -0.004 to +0.032 V at 1.14 V and -40 C, review_follower_slew
  308 to 381 mV/ns, the conversion at +6 dBm in the high range code 511
  (+0.01 dB, 1.16 mW) at tt, and the agreement bench's conversions at -4 dBm
  in the high range code 167 at every corner, with the model also at 167.

  At ss_cold the systematic part alone is 0.56 dB, which leaves 2.9% of the
  35 mV base for the random terms, and the pair's 1.5 mV alone is 4.3%. A
  larger base signal by itself will therefore not close the row at ss_cold.
  The systematic error of 5 ns bursts and the slope in the short window at
  ss_cold have to improve as well.

Second round: the front end and the model's random terms
--------------------------------------------------------

What changed in the model
  The pair's mismatch now comes from the model bench's own mismatch runs of
  the detector_mismatch deck (3 sigma at the upper end of its 95% interval),
  and the noise term gained the clamps' kT/C, the window-open front end and
  the carrier noise mixed down in the detector (doc/model.rst). The pair's
  term fell from 1.5 mV to 0.2 to 0.6 mV, and the noise rose by the clamps'
  0.16 mV rms. The noise is now the largest term at every corner.

Attempts
  Each was run with ``signoff sim signoff/weydet.toml model --corner
  tt,ss_cold,ff_hot`` in a copy of the project (drawn pair extracted, other
  blocks schematic). Figures are the model's, at the worst case of each
  corner, with each random term referred to the base as a 3-sigma amplitude
  (mV); Sys is the error without random terms at that case.

  1. Range net with C_S 300 fF, C_P 250 fF and R_P, the RF shunt, the phases
     block with its window delay centred (ten pair samples).
  2. As 1 with the previous range net (C_S 123 fF, C_P 101 fF).
  3. As 1 with the model's detector characterised in each range (not kept,
     see model_agreement below), and the S/H of the NMOS follower into
     0.5 pF (doc/failures/sh_settle.rst), which settles in the window but
     breaks droop at 85 C.

  ======= ======= ====== ====================== ==== ===== ==== ===== ===== =====
  Attempt Corner  err_db Worst case             Base Slope Pair Comp. Noise Sys
  ======= ======= ====== ====================== ==== ===== ==== ===== ===== =====
  1       tt      -0.83  -9.75 dBm low, 10 MHz  40.2 0.350 0.23 1.43  2.47  -0.17
  1       ss_cold +1.14  -3.75 dBm high, 10 MHz 39.8 0.279 0.24 1.79  2.27  +0.47
  1       ff_hot  -1.13  -9 dBm low, 10 MHz     44.2 0.367 0.23 1.36  2.88  -0.30
  2       tt      -1.05  -10 dBm low, 10 MHz    37.1 0.353 0.58 1.42  2.62  -0.18
  2       ss_cold +0.92  -4 dBm high, 10 MHz    34.8 0.279 0.55 1.79  2.38  +0.11
  2       ff_hot  -1.30  -9.75 dBm low, 10 MHz  38.4 0.363 0.58 1.38  3.15  -0.38
  3       tt      +1.43  -4 dBm high, 10 MHz    39.1 0.428 0.26 1.17  2.80  +0.72
  3       ss_cold +1.30  -4 dBm high, 50 kHz    38.7 0.583 0.26 0.86  1.92  +0.82
  3       ff_hot  -2.08  -10 dBm low, 10 MHz    39.4 0.344 0.25 1.45  3.99  -0.87
  ======= ======= ====== ====================== ==== ===== ==== ===== ===== =====

  Every worst case but one is a 5 ns burst (10 MHz, 5% duty). The random
  part alone is 0.56 to 0.72 dB there: the noise and the comparator's
  residual, divided by a slope of 0.28 to 0.37 in a 2.9 to 3.1 ns window, are
  4 to 7% of a 40 mV base. Attempt 1 is the landed design.

The model at its agreement point
  model_agreement now compares at -4 dBm in the high range with 5 ns bursts.
  The transistor conversions (agreement bench, signoff sim) read 169 at tt,
  164 at ss_cold and 165 at ff_hot, +0.42, +0.16 and +0.21 dB.

  ======================================= ====== ======= ======
  Model                                   tt     ss_cold ff_hot
  ======================================= ====== ======= ======
  landed (low range characterised)        162    not run 159
  both ranges characterised               173    179     167
  both ranges, short windows at 40 mV     183    188     161
  ======================================= ====== ======= ======

  The second and third were hand runs of the agreement bench's model part on
  the same netlists. Characterising the high range moved tt and ff_hot
  within 4 LSB but put ss_cold 15 LSB high and model_systematic to 1.23 dB
  there, because its law fits per side came out far apart (n of 1.28 and
  2.06 at ss_cold). Neither was kept. The model's settling is one time
  constant per side fitted at one amplitude, and the short windows need more
  than that.

Status
  model_error and model_agreement stay open with the figures of the CI run
  in the README. Closing model_error needs a larger slope in the short
  window (an S/H that settles there and still holds at 85 C), less noise at
  the S/H outputs, or a comparator residual from block simulations.
