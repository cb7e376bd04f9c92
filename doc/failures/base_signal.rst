Base signal against the reference load
======================================

What failed
  The bases got 0.75 to 0.77 of the detector input in the low range, and
  the high range divided by 0.470 at ss_cold and by 0.521 at ff_hot
  instead of 0.5 (an AC run of the front end with the previous range net,
  drawn pair extracted). The base signal should reach 0.9, and REFC should stay
  within 1% of the host EMF at every code.

Cause
  Three terms take the signal, in this order at ss_cold:

  * The source resistance (R + Ron/2, about 650 ohm cold) against the load
    at IN: 41 pF of clamp, wire and C_S in series with the base, and
    0.1 mS of real load, which is the pair's 10 kohm base resistor seen
    through C_S. Together they cost about 14%.
  * C_S against the base node, 10% with 123 fF.
  * The board's 25 ohm and the RF coupling with its switch copies, 3 to 4%.

  Reaching 0.9 at ss_cold needs a source of about 250 ohm. The ladder's
  input conductance then rules it out. An ideal R-2R draws up to 1.11/R
  from REFC (codes 341 and 171), so the host's 10 ohm alone puts REFC
  1.1/R x 10 low, which is 1.9% at R = 600 ohm and 4.4% at 250 ohm. On top
  come about 0.1 mS for every leg that is on (bootstrap path and RG),
  0.4 mS of REFC's bias resistor, and the leg nodes' capacitance against
  the 41 pF coupling (1.4% at code 511). A 12u clamp instead of 48u moved
  REFC's loss at code 511 only from 3.80 to 3.64% (AC at ss_cold), so the
  tone's own load is a small part of it. Within 1% at every code would
  need R of about 1.8 kohm, where the base would get less than 0.75.

  A larger C_S alone makes the range ratio worse. In the high range the
  load at IN is C_S and C_P in series, so the source's R C loses more
  there than in the low range, and more at a slow corner than at a fast
  one. With C_S of 300 fF the ratio spread from 0.463 (ss_cold) to 0.539
  (ff_hot).

Fix
  C_S is 300 fF and C_P 250 fF with R_P, 400 ohm of the ladder's rppd, in
  series with the shunt switch. R_P weakens the shunt at the corners where
  the source's R C costs more, so the ratio holds. The clamps stay at 48u,
  because the tone left on the blanked side grows with the clamp's
  resistance (tone_rest_leak). The ladder is unchanged.

  AC at 2.4 GHz, benches/base_gain.sp, drawn pair extracted:

  ======== ========= ========== ============ =============
  Corner   Gain low  Ratio      Match worst  REFC worst
  ======== ========= ========== ============ =============
  tt       0.788     0.501      -3.6%        4.4%
  ss_cold  0.777     0.503      -3.9%        4.2%
  ff_hot   0.796     0.505      -3.3%        4.7%
  ======== ========= ========== ============ =============

  headroom then gives base_swing 126.7 to 130.5 mV and base_headroom
  -0.007 to +0.030 V (signoff sim, tt, ss_cold and ff_hot process at
  1.14 V and -40 C).

Second fix, the tone against the RF
  REFC's loss is a share of the tone that the RF side did not have, so the
  conversion read high by 0.2 to 0.3 dB. XRSH, 1.3 kohm of the ladder's
  rppd from RFC to VCM, takes about 2% from the RF side through the board's
  25 ohm, the middle of REFC's loss over the codes. base_gain then gives
  (signoff sim, drawn pair extracted):

  ======== ========= ========== ============================== =============
  Corner   Gain low  Ratio      Match, worst (code 161 high)   REFC worst
  ======== ========= ========== ============================== =============
  tt       0.773     0.501      -1.8% (-0.7%)                  4.4%
  ss_cold  0.763     0.503      -2.2% (-1.2%)                  4.2%
  ff_hot   0.779     0.505      +2.2% (-0.2%)                  4.7%
  ======== ========= ========== ============================== =============

  The conversion at -4 dBm in the high range at tt then read code 163 for
  161.4 (+0.11 dB, signoff sim, drawn pair extracted), against code 167
  (+0.32 dB) before.

Attempts on the three rows
  1. C_S 300 fF, C_P 250 fF and R_P 400 ohm, kept (table above the second
     fix): the ratio is met, the gain rises from 0.755 to 0.777 at ss_cold.
  2. Clamps of 12u instead of 48u, not kept: REFC's loss at code 511 moved
     only from 3.80 to 3.64% at ss_cold, and the tone left on the blanked
     side comes back.
  3. The RF shunt, kept: the match goes from -3.9..-3.3% to -2.2..+2.2%,
     the gain falls by 2%, and REFC's loss is unchanged.

Still open
  The gain misses 0.9, and REFC's loss (1.7 to 4.7% over the codes and
  corners) and with it the tone against the RF (-2.2 to +2.2% over codes
  161 to 511) miss 1%. Both need a tone source whose resistance is low while the load
  on REFC stays high, which a passive R-2R cannot give. A fully unary
  divider draws at most 0.25/R for the same output resistance, and a
  segmented ladder lies between the two.

  C_S with the pair's 10 kohm makes the base time constant 3.1 ns instead
  of 1.2 ns. A lower base resistor would keep it, but it sits in the drawn
  pair and would add to the real load at IN.
