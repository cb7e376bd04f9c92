READY pulse too short for the control
=====================================

What failed
  With HOLD cleared straight from READY, the strobe fell and reset the latch
  about 0.5 ns after READY rose, too short to cross into the control with
  margin.

Fix
  The flip-flop is cleared through a 3 ns RC delay, so READY stays high for
  3.1 ns or more at every corner (benches/review/phases_div4.sp).
