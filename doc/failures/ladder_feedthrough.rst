Reference feedthrough into VCM
==============================

What failed
  With every bit at 0 the tone still carried 4.4 mV at 2.4 GHz with a 320 mV
  reference (benches/review/atten_ladder.sp at typical, code 0), that is
  seven LSB. VCM itself carried 3.9 mV.

Cause
  The gate of an off reference switch was held only through its 20 kohm
  resistor, so it followed the reference through the gate-drain capacitance
  and coupled it into the leg through the bootstrap capacitor. Every off leg
  then pushed its share into VCM, and an R-2R ladder with every leg on VCM
  passes VCM to its output.

Fix
  An NMOS of 16u pulls each off gate to VSS (40 ohm against the 220 ohm of
  the bootstrap capacitor). The code-0 tone fell to 0.63 mV, VCM to 0.53 mV.
