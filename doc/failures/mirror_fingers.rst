Wide single-finger mirror devices
=================================

What failed
  A single-finger PMOS of 136u/2u sourced 7.4 uA where the mirror asked for
  170 uA, and a single NMOS of 4u did not equal two units of 2u (VCM came out
  at 0.30 V for 0.35 V). Private DC runs at typical.

Cause
  The kit's models scale a wide single finger differently from repeated unit
  fingers, so a mirror of unequal finger widths is not a ratio of widths.

Fix
  Every mirror device is built from unit fingers with ng, 2 um for NMOS and
  4 um for PMOS, so 136u is ng=34. The follower source then gives 172.9 uA.
