Hold flip-flop without a reset
==============================

What failed
  The hold flip-flop of the phases block was cleared only through READY. With
  PA_EN low at the operating point its clock is high and its master latch
  holds whatever the solver gives it. phases_div4 at ss_cold without the
  `.ic` on the flip-flop started with HOLD and STROBE high and the latch
  balanced, so READY stayed low. HOLD then reached 1.18 V and STROBE 1.22 V
  on unmarked pulses and AZ fell to -0.02 V, until READY cleared it a few ns
  into the run. ss_cold_bcs behaved the same. phases_div4, comparator_offset,
  the conversion and the model's phases deck had hidden this behind `.ic`
  lines, described in "Operating points that did not converge" (section "The
  hold flip-flop's loop").

Cause
  Nothing in the block defines the flip-flop's state in DC. In silicon it
  recovers through READY once the latch resolves, but a READY that never came
  would hold it set.

Fix
  The phases block has an EN port, and the flip-flop's clear is gated twice
  with kit nor2b gates: EN low clears it, as it clears the latch's output
  gate, and so does PA_EN staying low for 26 to 40 ns. That idle clear is an
  rppd-cmim delay (150 kohm, 0.3 pF) driven from an inverted copy of PA and
  emptied by an NMOS within 1 ns of PA_EN rising. A READY comes 6.7 to 10 ns
  after PA_EN falls, so the idle clear never cuts a hold short, and at the
  operating point PA_EN is low, so the flip-flop is cleared by construction
  even with EN high. Every `.ic` on the flip-flop is gone. The benches then
  start with Q at 0 V and READY low at every corner run: phases_div4 at tt,
  ss_cold, ff_hot and the three crossings, comparator_offset at tt (four
  mismatch samples, 0.075 to 0.225 mV), the conversion at tt (code 163 at
  -4 dBm in the high range) and the model's phases deck at tt.
