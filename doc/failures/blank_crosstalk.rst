Carrier crosstalk through the blanking line
===========================================

What failed
  detector_mismatch without mismatch showed a systematic offset of
  -0.95 mV at typical, with the tone base 2% larger than the RF base. The
  offset vanished with both carriers in phase.

Cause
  The carrier on each driven node coupled through its clamp's gate overlap
  onto the shared BLANK line, which is weakly driven at 2.4 GHz, and from
  there into the other path.

Fix
  Each clamp gate and each HI switch gate sits behind its own RC
  (2 kohm and 100 fF for BLANK, 10 kohm and 55 fF for HI). The offset fell to
  -0.08 mV.
