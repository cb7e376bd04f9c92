Coupling capacitor against the reference node
=============================================

What failed
  The reference reached the ladder 2.8 to 3.6% low at typical, nearly
  independent of the ladder's resistance (benches/review/atten_ladder.sp,
  R_U of 600 ohm and of 1.2 kohm gave the same loss).

Cause
  The coupling capacitor forms a divider with the 0.6 pF of switch junctions
  on the reference node, and the host's 10 ohm adds the ladder's conductance
  on top.

First fix, and what it broke
  41 pF of coupling brought the divider to 1.4%. The wake bench then missed
  2 us at every corner (3.1 to 3.2 us, benches/wake.sp), because VCM, a
  current into a resistor, has to charge every coupling capacitor through its
  bias resistor from sleep.

Fix
  The reference coupling stays at 20 pF and the RF coupling is 5.1 pF, both
  biased from VCM through 5 kohm, and VCM runs at 60 uA into 5.8 kohm. wake is
  1.53, 1.79 and 1.29 us at tt, ss_cold and ff_hot. The divider loss is
  booked in the REFIN loading term of the budget.
