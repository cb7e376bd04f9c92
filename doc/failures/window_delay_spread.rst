RC window delay spread over corners
===================================

What failed
  t_W from an rppd-cmim delay into a kit buffer came out 2.12 ns at ff_hot
  and 3.58 ns at ss_cold (benches/review/phases_div4.sp at the three
  corners). t_W must exceed 2 ns at ff_hot and stay at or under 3 ns at
  ss_cold, which allows a spread of 1.5.

Cause
  The RC alone moves by 1.46 over the corners, and the slow edge into the
  buffer's threshold adds more.

Fix
  A current of 40 uA charges 0.13 pF, and a kit inverter senses the ramp.
  The current is the host's IREF, mirrored by the bias block's PMOS reference
  and eight units in the ramp source, so no rppd enters t_W at all. What is
  left of the spread comes from the cmim tolerance, from the inverter's
  threshold following VDD while the current does not, and from the gate
  delays on both sides of the ramp. On the schematic, phases_div4 gives t_W of
  2.14, 2.48 and 2.96 ns at ff_hot, tt and ss_cold.

Mismatch
  The ramp current follows the mismatch of the PMOS reference and of the ramp
  source one for one. Five mismatch samples of phases_div4 at ss_cold (seeds 1
  to 5, schematic) gave t_W of 2.957, 2.939, 2.945, 3.019 and 2.908 ns: a
  sigma of 41 ps, and the fourth sample is 19 ps over 3 ns. The
  review_window_delay row is judged at the nominal sample only, so this miss
  does not show there. It stays open.

  At the crossings of the supply, temperature and passive ranges the nominal
  t_W is 2.05 ns (ff, 85 C, 1.14 V, bcs), 2.50 ns (ss, -40 C, 1.14 V, bcs) and
  2.60 ns (ff, 85 C, 1.26 V, wcs), so the corners span 2.05 to 2.96 ns. Five
  samples at the first of these gave 2.035 to 2.073 ns (sigma 15 ps). The
  short end sits more than 3 sigma inside its bound and the long end less than
  1 sigma. Moving the centre down by about 25 ps would leave both ends near
  1.6 sigma. Three sigma at both ends needs a smaller corner spread, for
  example a ramp current that tracks the cmim and VDD, or a sense threshold
  that does not follow VDD.
