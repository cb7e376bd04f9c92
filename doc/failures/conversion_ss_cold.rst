Conversion error at ss_cold
===========================

What failed
  conversion at ss_cold, -4 dBm, high range: code 179 for 161, +0.92 dB
  against 0.8 dB (signoff sim, conversion, schematic). At tt the same point
  read +0.62 dB and at ff_hot +0.52 dB, all of one sign.

Cause
  The tone reached its detector low, so the loop settled on a higher code.
  benches/review/atten_ladder.sp at code 161 put the tone 4.5% low at tt and
  6.6% low at ss_cold. Three terms made it up.

  - The reference node lost 3.3 to 3.6% to the host's 10 ohm and to the
    divider of the 20 pF coupling against the switch junctions on REFC.
  - The ladder's output resistance includes half a leg switch, which rises to
    112 ohm at ss_cold at the top of the swing, and the RF path had no switch
    to track it (1.0% at tt, 3.4% at ss_cold).
  - The tone left on the blanked side lifted the tone detector's rest by up
    to 1.4 mV, so its increment was read about 2% small (tone_rest_leak.rst).

Fix
  Each term was mended where it arises, without trim.

  - The reference coupling is 41 pF again, with its bias resistor halved so
    that wake still holds (reference_divider.rst).
  - The RF path carries two copies of the bootstrapped leg switch in
    parallel, with the same gate drive, in series with R_M, and R_M is
    575 ohm. Both paths then carry the same on-resistance over corners and
    over the swing.
  - VCM is 0.19 V and the blanking clamps are 48u (tone_rest_leak.rst).

  After the first two, atten_ladder at code 161 put the tone 2.75% low at tt
  and 3.23% low at ss_cold, and the ladder itself within +0.4 to +1.4% at tt.
  What remains is the host's 10 ohm against the ladder's code-dependent input
  resistance (about 350 ohm at code 511), which no coupling value removes, so
  it stays as the REFIN loading term of the budget.

Result
  conversion at -4 dBm (signoff sim, conversion, schematic with the drawn
  pair extracted): code 167 for 161 (+0.32 dB) in the high range at tt,
  ss_cold and ff_hot; codes 331, 333 and 331 for 322.6 (+0.22, +0.28 and
  +0.22 dB) in the low range at tt, ss_cold and ff_hot.
