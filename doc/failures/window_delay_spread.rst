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
  A current of 40 uA mirrored from the bias charges 0.13 pF, and a kit
  inverter senses the ramp. The bias current tracks rppd, which cancels most
  of the resistor's spread: t_W is 2.15, 2.50 and 2.99 ns at ff_hot, tt and
  ss_cold. Both ends are close to their bounds.
