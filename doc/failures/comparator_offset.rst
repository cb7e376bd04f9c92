Comparator offset after auto-zero
=================================

What failed
  comparator_offset at tt over 30 mismatch samples gave -1.525 to +2.575 mV,
  mean +0.55 mV and sigma 0.97 mV, with 19 samples outside 0.5 mV
  (signoff sim signoff/weydet.toml comparator_offset --corner tt --samples 30,
  schematic, successive-approximation bench). An earlier staircase bench gave
  -1.05 to +1.75 mV, mean +0.38 mV and sigma 0.65 mV over the same seeds.

Cause
  The latch's strobe kicked both latch inputs. Its tail was a switch, so TAIL
  jumped from about 0.6 V to VDD at the strobe, and the input pair (16u/0.5u,
  bulk on TAIL) lifted LIP and LIN by about 0.35 V in common mode through the
  0.25 pF offset capacitors. That drove the preamp's output stage well out of
  its linear range just as the latch decided. Because the two outputs sat
  apart by the preamp's stored output offset (up to 66 mV), they recovered
  differently, and about 60% of that offset reached the latch uncancelled.

  We found it from the trial lines. The difference at the latch inputs just
  before the strobe (latch_mv) is linear in the step, with a gain of 16, so
  each sample's trip gives the difference that the latch needed. That was
  9.1 mV mean and 16 mV sigma, three times the latch's own offset (4.6 mV
  sigma over 20 samples of the latch alone), and it followed the preamp's
  output offset in auto-zero (sample 24: 66 mV stored, 41 mV needed). With
  every device of the latch made free of mismatch, sample 24 still tripped at
  +2.575 mV, so the small cross-coupled devices were not the cause. We take
  the +0.55 mV mean to be the same term, drawn from the 30 stored offsets,
  because the nominal run (no stored offset) tripped at -0.05 mV and the mean
  fell to -0.010 mV once the kick was removed. The stored offsets were
  probed in six samples only, so this is not proven for all 30.

Fix
  The latch's tail is now a current source (16u/2u, 40 uA from its own 10 uA
  diode and rppd, cut by EN). It stays on through reset, where the reset
  devices sink it, so TAIL no longer jumps and the inputs see only the drain
  coupling of the pair. The cross-coupled devices are 4u/0.5u (NMOS and
  PMOS) for matching. The preamp has a third stage (8 units, 40 uA), and its
  first pair is 48u/0.5u, so the 70 mV common step of the inputs moves its
  gain less. The gain to the latch inputs is 31.

  Run: signoff sim signoff/weydet.toml comparator_offset --corner tt
  --samples 30, schematic. All 30 samples met: -0.225 to +0.225 mV, mean
  -0.010 mV, sigma 0.099 mV, none outside. READY came at most 8.65 ns after
  the falling edge of PA_EN (9.60 ns in the nominal run, whose last trials
  sit closer to the trip). The latch-input term is now 0.054 mV sigma
  input-referred, and the rest (0.077 mV sigma) is the change across the
  hold and the common step in the S/H pair, the input capacitors and the
  preamp.

  The bench's supply current in auto-zero at tt rose by 87 uA (from a
  transient, 671 to 757 uA): 50 uA in the latch, 40 uA in the third stage.

Status
  The row is met at tt. Nominal runs (--samples 0): tt +0.025 mV, READY at
  9.60 ns. ff_hot: -0.025 mV, READY at 8.09 ns
  (--corner ss_cold,ff_hot). The ss_cold run
  stops in its operating point ("timestep too small" at node iref). It fails
  the same way with the previous latch and preamp, and with the committed
  bias block, so the comparator's figure at ss_cold is still open.
