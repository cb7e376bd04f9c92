Conversion error at ss_cold
===========================

What failed
  conversion at ss_cold, -4 dBm, high range: code 179 for 161, +0.92 dB
  against 0.8 dB (signoff sim, conversion, schematic). At tt the same point
  reads +0.62 dB and at ff_hot +0.52 dB.

Cause
  The tone reaches its detector low, so the loop settles on a higher code.
  benches/review/atten_ladder.sp at code 161 puts the tone 4.5% low at tt and
  6.6% low at ss_cold. Of that, the reference node loses 3.6% and 3.3% to the
  host's 10 ohm and to the divider of the coupling capacitor against the
  switch junctions, and the ladder loses 1.0% at tt and 3.4% at ss_cold,
  where the bootstrapped switches reach 112 ohm at the top of the swing. The
  series elements carry half of the typical on-resistance only. A further
  2% comes from the detectors: at equal base amplitudes the tone's increment
  is smaller than the RF's (detector_mismatch, nominal run, 0.47 mV
  input-referred).

Status
  Open, first attempt. The reference coupling was 41 pF in an earlier
  revision, which halved the divider loss but broke the wake row (see
  reference_divider.rst).
