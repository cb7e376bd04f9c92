Sleep current at 85 C
=====================

What failed
  With the control's outputs defined (see cosim_reset_pin_low.rst), the
  sleep bench gives 37 nA at 27 C but 85 uA at 85 C at typical, against the
  stretch row's 1 uA.

Cause
  Not yet found. The bias lines are off (VBN at 4 mV, VBP at VDD), so it is
  not a bias branch. The rise with temperature points at a leakage path, or
  a node that drifts with leakage until a kit gate input sits between its
  levels.

Status
  Open. The row is a stretch row and gates nothing.
