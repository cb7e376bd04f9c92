Auto-zero glitch at the hold edge
=================================

What failed
  With the new window sense stage and the idle clear's resistor hung on PAB,
  phases_div4 at tt gave az_glitch_v of 35 mV (9.1 mV before) and hold_ns of
  0.49 ns (0.42 ns before).

Cause
  Two things met at the falling edge of PA_EN. The 150 kohm rppd's own
  capacitance loaded PAB, which clocks the hold flip-flop, so HOLD rose
  70 ps later. The ramp also reaches the new, higher sense threshold sooner on
  its way down, so AZEND fell 40 to 70 ps ahead of HOLD (a short copy of
  phases_div4 at tt, ss_cold and ff_hot) and AZ rose briefly before HOLD held
  it low.

Fix
  The idle delay has its own inverter from PA, so PAB carries only the clock
  and the ramp's clear, and hold_ns is back to 0.43 ns at tt. AZEND is now a
  NAND of RAMPB and a buffered copy of it. It falls only after the copy
  rises, 20 to 40 ps after HOLD, and it still rises at the window opening
  without the buffer's delay. az_glitch_v in phases_div4 (schematic) is now
  7.9, 11.0 and 8.7 mV at tt, ss_cold and ff_hot, 5.8 to 13.6 mV at the
  crossings, and at most 13.6 mV over eight mismatch samples at ss_cold,
  against 5.5 to 12.4 mV before. The residue is HOLD's own coupling into AZ.
