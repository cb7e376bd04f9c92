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
  2 us at every corner (3.1 to 3.2 us, benches/wake.sp), because REFC has to
  charge the coupling capacitor through its 5 kohm bias resistor from sleep.
  The coupling went back to 20 pF.

Fix
  The coupling is 41 pF and its bias resistor 2.5 kohm, so REFC settles in
  about 100 ns. wake is 1.37, 1.60 and 1.16 us at tt, ss_cold and ff_hot
  (signoff sim, wake, schematic). An AC run of the attenuator showed that
  taking the bootstrap capacitors or the leg switches off REFC changes the
  remaining loss little: it is the host's 10 ohm against the ladder's own
  input resistance, which falls to about 350 ohm at code 511. atten_ladder
  puts the reference node 1.9% low with one leg on, 3.1% at code 161 and
  4.4% at code 511. That loss is booked as the REFIN loading term.
