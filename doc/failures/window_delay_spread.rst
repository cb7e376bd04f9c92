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
  A current charges 0.13 pF, and a kit inverter senses the ramp. The current
  is the host's IREF, mirrored by the bias block's PMOS reference and eight
  units in the ramp source, so no rppd enters t_W at all. What is
  left of the spread comes from the cmim tolerance, from the inverter's
  threshold following VDD while the current does not, and from the gate
  delays on both sides of the ramp. On the schematic, phases_div4 gives t_W of
  2.14, 2.48 and 2.96 ns at ff_hot, tt and ss_cold.

Ramp threshold
==============

What failed
  With the ramp sensed by a kit inverter, phases_div4 gave t_W from 2.05 ns
  (ff, 85 C, 1.14 V, bcs passives) to 2.96 ns (ss_cold) over the corners and
  crossings. Five mismatch samples at ss_cold read 2.908 to 3.019 ns, so one
  sample in five missed the 3 ns bound, which review_window_delay did not see
  because it is judged on the nominal sample only.

Cause
  The ramp current mirrors the host's IREF through the bias block's PMOS
  reference, which runs at a low Vds. The eight-unit ramp source therefore
  gets 46 to 53 uA rather than 40 uA, least at ss_cold with wcs resistors.
  At the same supply and passives, ss at -40 C took 0.44 ns longer than ff at
  85 C: 0.26 ns in the ramp (8% less current, a 6% higher threshold) and the
  rest in the gates on both sides of it. These shares come from a short copy
  of phases_div4 with one marked pulse and READY held low, on the schematic. The cmim's own +-10% adds a factor
  of 1.22 on top.

Fix
  The sense stage is now our own inverter with a strong PMOS (4.48u/0.13u)
  and a weak, long NMOS (0.42u/0.5u). Its threshold sits near VDD minus the
  PMOS Vt, 0.70 V at ss_cold and 0.79 V at ff, 85 C and 1.14 V, so the ramp
  ends earlier where the current and the gates are slow. The ramp capacitor
  went from 0.13 pF to 88 fF to put the short end near 2.1 ns. phases_div4 on
  the schematic, nominal sample:

  ============  ============  =======
  Corner        Kit inverter  Now
  ============  ============  =======
  ss_cold       2.96 ns       2.70 ns
  tt            2.48 ns       2.37 ns
  ff_hot        2.14 ns       2.22 ns
  ff_hot_low    2.05 ns       2.12 ns
  ss_cold_bcs   2.50 ns       2.35 ns
  ff_hot_wcs    2.60 ns       2.65 ns
  ============  ============  =======

  Supply is now the larger term at ff, because the threshold follows VDD
  nearly one for one, so ff_hot_wcs (1.26 V, wcs) is the long end of the
  crossings.

Mismatch
  The row review_window_delay_mismatch holds t_W within 2 to 3 ns in eight
  mismatch samples at ss_cold. They read 2.608 to 2.741 ns (sigma 41 ps),
  which leaves 6 sigma to the bound. The same eight seeds at ss_cold_bcs
  read 2.281 to 2.381 ns (sigma 31 ps), and four seeds at ff_hot_low read
  2.112 to 2.133 ns (sigma 9 ps, hand runs of the phases_div4 deck with the
  kit's mismatch sections). The spread is largest at ss_cold, where the
  reference's low Vds makes the ramp current most sensitive to its mirror.
