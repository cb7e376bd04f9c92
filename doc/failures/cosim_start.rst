Control start-up in d_cosim
===========================

What failed
  1. With START and RST_N high from the start, EN came out unknown at the
     start of the transient. d_cosim holds every output low at the
     operating point, and one always block missed a zero-delay reset.
  2. With a d_cosim delay of 10 ps, ngspice stepped back behind the Icarus
     time at every SAR clock and printed "time reversal" errors, ten a run
     (tests/cases/cosim_smoke.sp).

Cause
  Icarus only runs from the first transient step, and its inputs arrive
  before time zero, so a START that is already high gives no edge.

Fix
  The wrapper resets the control at 1 ps and lets START in at 3 ps, holding
  the outputs at their operating-point values until then, so a START that
  is high from the start counts as an edge before the run. EN crosses the
  bridge inverted and is rebuilt with RST_N by a kit gate, so the core
  starts awake at the operating point. The d_cosim delay is 100 ps.
