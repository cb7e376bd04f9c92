Sleep current from a balanced output latch
==========================================

What failed
  With the control's outputs defined (see cosim_reset_pin_low.rst), the sleep
  bench still gave 85 uA at 85 C at typical (37 nA at 27 C).

Cause
  The comparator's NAND output latch found its operating point at the
  balance point, both outputs at 0.61 V, and the kit gates behind it
  conducted from VDD to VSS. Nothing in sleep forced it either way.

Fix
  EN is a third input of the latch's lower NAND, so EN low clears the latch
  and CMP is 0 in sleep. sleep now gives 0.18 uA at tt and 0.91 uA at ff_hot,
  both at 85 C, within the stretch row's 1 uA.
