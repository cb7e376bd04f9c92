Operating points that did not converge
======================================

What failed
  The conversion deck at ss_cold, phases_div4 at ss_cold and seven of the 30
  mismatch samples of comparator_offset at tt stopped in the operating point
  ("timestep too small", every node NaN). Node sets on the bias, gmin,
  iteration limits and a shunt on every node did not help. Taking out any one
  of the detector pair, the second preamp stage, the phases or the attenuator
  let the conversion converge, so no single block was at fault alone.

Cause
  The comparator's NAND output latch has a balanced solution in DC, with both
  outputs near 0.6 V, and the Newton search fell towards it. The comparator
  deck's own shunt of 1 Gohm on every node (an earlier workaround) made things
  worse once that was mended.

Fix
  EN clears the output latch (a third input on its lower NAND), so the latch
  has one DC solution while the IP is off and its gates are never left between
  levels. The shunt is gone from the comparator deck. phases_div4 at ss_cold,
  the conversion at ss_cold and the nominal comparator_offset at tt now reach
  their operating points.

The hold flip-flop's loop
=========================

What failed
  phases_div4 at the crossing ss_cold_bcs (ss, -40 C, 1.14 V, bcs passives),
  the nominal comparator_offset at ss_cold, and the conversion at ss_cold
  once the latch had its biased tail, stopped in the operating point with
  every node NaN. The log also showed the HBT's "temperature limiting
  function received NaN", which pointed first at the drawn pair's
  self-heating, but the conversion with selft=0 put back in the extracted
  pair failed the same way.

Cause
  The hold flip-flop, the strobe, the latch's READY and the flip-flop's clear
  form a loop, and the solver fell into its balanced point. Node sets alone
  did not move it.

Fix
  The three benches start the flip-flop cleared (its Q and its slave node at
  0 V) with .ic, which holds only for the operating point. All three then
  converge. The conversion at ff_hot also needs the drawn pair's two thermal
  nodes started at 0 V with a node set.

  That start is superseded. The flip-flop is now cleared by EN and whenever
  PA_EN has been low for about 30 ns, so it starts cleared by construction
  and the benches carry no .ic on it (hold_flop_reset).
