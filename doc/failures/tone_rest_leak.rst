Tone left on the blanked side
=============================

What failed
  At equal base amplitudes the tone's increment came out about 2% smaller
  than the RF's. detector_mismatch's nominal run read 0.47 mV at tt, 1.38 mV
  at ss_cold and 0.34 mV at ff_hot, input-referred, all of one sign, and
  static_mv (the rest of the RF detector minus that of the tone detector)
  was -0.63 mV at tt and -1.43 mV at ss_cold at code 511 (signoff sim,
  detector_mismatch, schematic).

Cause
  The reference runs without a break, so during rest the blanking clamp has
  to hold the whole tone at the ladder output against R' of about 600 ohm.
  The 24u clamp was about 30 ohm at tt and 60 ohm at ss_cold, where VCM rose
  to 0.38 V with wcs passives and left the clamp little overdrive. The
  carrier that stayed on the tone side lifted the tone detector's rest, and
  the increment over that rest was read small. The RF side has no carrier
  during rest, so nothing matched this term. The 90 degree phase between RF
  and reference at the hold was not the cause: the two rests differed before
  any window opened.

Fix
  VCM is 60 uA into 3.2 kohm of rppd (0.19 V at tt), so the clamps and the
  ladder switches keep their overdrive at 1.14 V, and each clamp is 48u with
  16 fingers, about 12 ohm at tt. The bench's EMFs were set again for 50 mV
  peak on both bases. The nominal offset is then -0.09 mV at tt, -0.04 mV at
  ss_cold and -0.10 mV at ff_hot, and static_mv is -0.15 to -0.21 mV at code
  511 (signoff sim, detector_mismatch, schematic).
