Ladder switches die at the top of the reference swing
=====================================================

What failed
  The plan put the ladder legs on NMOS-dominant switches around VCM = 0.35 V.
  The reference node swings 0.03 to 0.67 V in the high range. A DC sweep of
  one switch (benches/review/atten_switch.sp, NMOS 20u plus PMOS 8u) gave
  3.3 kohm from 0.59 to 0.67 V at ss_cold and 660 ohm at 0.67 V at typical,
  against a budget of 24 ohm (2% of 2R). The gate overdrive is gone there,
  and body effect raises the NMOS threshold further.

Cause
  With 1.14 V of gate drive no CMOS switch passes 640 mV peak-to-peak of
  signal centred anywhere in the supply. The plan's fix for review finding 9
  only moved the dead band.

Fix
  The reference switch of each leg is bootstrapped from its own leg node:
  300 fF carries the leg's swing onto the gate, and the gate is charged from
  the bit through 20 kohm. Vgs then stays near VDD - VCM. A bootstrapped NMOS
  of 40u gave 25 to 52 ohm at typical, 35 to 112 ohm at ss_cold and 23 to
  35 ohm at ff_hot over the whole swing (same bench, gate at VDD plus 80% of
  the swing). The legs can no longer switch within a burst, so
  they are static during a comparison and the tone is gated by the window
  clamp of its range net instead.

Still open
  At ss_cold the on-resistance still varies by about 6% of 2R over the swing.
  The conversion at ss_cold shows what that costs.
