Coupling capacitor against the reference node
=============================================

What failed
  The reference reached the ladder 2.8 to 3.6% low at typical, nearly
  independent of the ladder's resistance (benches/review/atten_ladder.sp,
  R_U of 600 ohm and of 1.2 kohm gave the same loss).

Cause
  The 20 pF coupling capacitor forms a divider with the 0.6 pF of switch
  junctions on the reference node, and the host's 10 ohm adds the ladder's
  conductance on top.

Fix
  41 pF of coupling (eight 5.1 pF cmim units). The loss at code 161 is now
  2.7%, of which 1.4% is the capacitive divider. What is left is booked as
  the REFIN loading term of the error budget.
