Blocks and their ports
======================

Every analog block is one subcircuit in ``spice/NAME.spice``. The supplies come
last in every port list. The core (``spice/weydet_core.inc``) wires the blocks
together, and the top (``spice/weydet.inc``) adds the conversion control, which
runs in ngspice through d_cosim. Kit cells drive every input of the control and
every control line into the core (PA_EN through an AND2 with EN, so the PA's
pulses stop at the pin in sleep). CODE, EOC and ERR leave straight from the
bridge, which stands for the control's own output cells.

Bias distribution
-----------------

The bias block turns IREF (10 uA) into two mirror gate voltages and two common
mode levels. Every consumer mirrors from a unit device, so a current is set by
repeating the unit's width at the same length.

========  ==========================================================
Net       Meaning
========  ==========================================================
VBN       NMOS gate: ``sg13_lv_nmos w=2u l=2u`` sinks 5 uA (Vds >= 0.15 V)
VBP       PMOS gate: ``sg13_lv_pmos w=4u l=2u`` sources 5 uA from VDD
VCM       0.19 V, ladder common mode, decoupled on chip
VCMC      0.35 V, comparator auto-zero level, decoupled on chip
========  ==========================================================

With EN low, VBN is pulled to VSS, VBP to VDD, and VCM and VCMC to VSS, so no
branch draws current.

Port lists
----------

=========  =================================================================
Block      Ports
=========  =================================================================
bias       IREF EN VBN VBP VCM VCMC VDD VSS
detpair    BRF BTN VBN OUTRF OUTTN VDD VSS
rangenet   IN BASE HI BLANK REF VSS
atten      REFIN RFIN B0 B1 B2 B3 B4 B5 B6 B7 B8 VCM TONE RFM VDD VSS
sh         IN OUT HOLD HOLDB VBP VDD VSS
cmpnet     SHRF SHTN PIP PIN POP PON LIP LIN AZ AZB AZLATE AZLATEB VCMC VDD VSS
preamp     INP INN OUTP OUTN VBP VDD VSS
latch      INP INN STROBE EN CMP READY VDD VSS
phases     PA_EN CMP_EN EN READY WIN BLANK HOLD HOLDB AZ AZB AZLATE AZLATEB STROBE VBP VDD VSS
=========  =================================================================

Signal conventions
------------------

* Digital levels are VSS and VDD, driven by kit standard cells.
* BLANK is high while both driven sides of the coupling caps are clamped, that
  is outside the detection window. Both sides clamp to VCM, the DC level of the
  ladder output and of the AC-coupled RF path.
* HOLD is high while the sample-and-holds hold. HOLDB is its complement.
* AZ is high during auto-zero of the comparator's input clamps. It falls at the
  rising edge of a marked PA_EN pulse. AZLATE holds the output clamps closed
  until the window ramp ends, one gate ahead of WIN, so the offset capacitors
  store the preamp's answer to the input clamps' release. AZB and AZLATEB are
  the complements.
* The ladder legs are static during a comparison. The tone is gated by the window
  clamp of its range net, so BLANK must rise only after HOLD has risen (the
  detectors must still see both bursts when the S/H open).
* CMP is high when the RF increment over rest is larger than the tone's, so
  the SAR keeps the trial bit. READY rises once the latch has decided and
  stays high until the latch is reset.
* HI high selects the high range (C_P switched in).
