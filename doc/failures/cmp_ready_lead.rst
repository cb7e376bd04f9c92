CMP too close to READY at the routed control
============================================

What failed
  The first flow run of the control missed flow_slack_slow and
  flow_slack_fast: -0.158 ns and -0.057 ns, both on one path, CMP into the
  SAR registers (``trial`` and ``CODE``).

Cause
  READY reached the control through one sg13g2_dlygate4sd3_1 and CMP through
  an sg13g2_buf_1, and a falling CMP passes one more NAND in the latch. That
  left CMP 0.15 ns ahead of READY at the fast Liberty corner and 0.34 ns at
  the slow one. The routed control needs about 0.21 ns and 0.5 ns: its CMP
  input buffer, a fanout buffer and two gates, against the READY clock
  tree's latency less the setup time. d_cosim did not show it, because the
  RTL has no delay between its pins and its registers.

Fix
  The top level (spice/weydet.inc) puts a second sg13g2_dlygate4sd3_1 on
  READY, which gives 0.40 ns and 0.91 ns of lead, and the SDC takes those
  figures. The flow bench then meets both rows: 0.296 ns at the slow corner
  and 0.123 ns at the fast one, both hold checks (CI run). The transistor
  conversion reads the same codes with the longer READY path (code 167 at
  -4 dBm in the high range at every corner, CI run).
