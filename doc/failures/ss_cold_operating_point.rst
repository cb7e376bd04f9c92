Operating point of the comparator bench at ss_cold
==================================================

What failed
  comparator_offset at ss_cold stopped in the operating point with
  "trouble with node iref". Node sets on the bias nets helped in the phases
  bench but not here, and neither gmin nor iteration limits helped.

Workaround
  The deck sets rshunt to 1 Gohm, which leaks about 6 uV onto each hold node,
  the same on both sides. The bias block alone converges at ss_cold, so the
  cause is not yet known. It stays open.
