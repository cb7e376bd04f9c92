Slowest SAR clock below 40 kHz
==============================

What failed
  control_sar_clock_min: the slowest SAR clock over pulse rates of 50 kHz to
  10 MHz is 39.5 kHz, short of 40 kHz. It happens just above 158 kHz, where
  a 500 us count reads 79 or 80 pulses depending on the phase of PA_EN
  against CLK50K, and 80 takes divide-by-4. Smaller misses of the same
  kind sit just above 638 kHz (39.88 kHz) and 2.558 MHz (39.97 kHz).

Cause
  The count of a window of length L holds floor(L f) or ceil(L f) pulses,
  and no window removes that one-pulse ambiguity. The dividers are a factor
  of 4 apart and the SAR clock range (40 to 160 kHz) is 4:1 as well, so
  every boundary sits on both limits at once. An ambiguous count must go to
  one side: to the larger divider, which keeps the fastest clock within
  160 kHz and lets the slowest fall by up to one pulse of the count, that
  is 1 / (160 kHz x L), or to the smaller one, which breaks
  control_sar_clock_max by the same amount. Intermediate dividers (2, 8, 32)
  would give margin at every boundary, but the specified dividers are 64,
  16, 4 and 1 and they are kept.

Attempts
  The three attempts differ only in the count window (WINDOW_PERIODS in
  rtl/weydet_ctrl.sv, ``window_periods`` of the control model). The count
  limits scale with it. Figures are from the control model, made by
  ``python3 tools/control_model.py --window-periods N`` (232 rates, 3 duty
  cycles, 9 phases of PA_EN and 3 of START against CLK50K). The
  control_model bench gives the same figures with ``--at
  window_periods=N``.

  ======  =================  =================  =============  ===============================
  Window  sar_khz_min (kHz)  sar_khz_max (kHz)  first_ms (ms)  Notes
  ======  =================  =================  =============  ===============================
  500 us  39.50              159.998            0.83           kept
  600 us  39.58              159.998            0.93           0.07 ms of margin left
  700 us  39.64              159.998            1.03           the watchdog ends conversions
                                                               from 50 to 165 kHz, with 8 SAR
                                                               clocks at the worst
  ======  =================  =================  =============  ===============================

  The control model's output for each window is kept beside this note, with
  the command that made it on its first line: sar_clock_min_window_500us.txt,
  sar_clock_min_window_600us.txt and sar_clock_min_window_700us.txt.

  A longer window only narrows the ambiguous band (1.25% at 500 us, 1.04%
  at 600 us, 0.89% at 700 us near 160 kHz), and it costs 0.1 ms of first
  reading per 100 us.

Conclusion
  The 500 us window is kept. control_sar_clock_min stays open with its best
  figure, 39.50 kHz, and this analysis.
