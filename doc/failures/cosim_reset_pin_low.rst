Control outputs unknown with RST_N low from the start
=====================================================

What failed
  The sleep bench drew 416 uA at typical. Every output of the control sat at
  the bridges' undefined level (VDD/2), so every kit buffer behind them
  conducted from VDD to VSS.

Cause
  With RST_N low from time zero the reset pin gives no edge, so the
  asynchronous resets of the control never ran and its registers stayed
  unknown. The wrapper's own power-on reset was masked by the low pin.

Fix
  The wrapper ignores the RST_N pin until its own 1 ps reset pulse has
  passed, so the registers always see one reset edge. The same case is what
  the logic_reset row will check in Icarus once its bench is built.
