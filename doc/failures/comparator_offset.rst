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
  PMOS) for matching. The preamp has a third stage (8 units, 40 uA), and the
  gain to the latch inputs is about 31.

  A first cut also made the preamp's input pair 48u/0.5u, so that the 70 mV
  common step of the inputs would move its gain less. It met the row
  (-0.225 to +0.225 mV, mean -0.010, sigma 0.099 mV), but its gate leakage
  charged the floating inputs through the hold and broke droop at ff_hot
  (1.18 mV over 20 us, signoff sim, droop). The pair is now 24u/0.25u, and
  droop is 0.13, 0.03 and 0.35 mV at tt, ss_cold and ff_hot.

  Run: signoff sim signoff/weydet.toml comparator_offset --corner tt
  --samples 30, schematic, with the 24u/0.25u pair. All 30 samples met:
  -0.225 to +0.225 mV, mean -0.013 mV, sigma 0.112 mV, none outside, and
  READY came at most 8.8 ns after the falling edge of PA_EN. With the
  48u/0.5u pair the latch-input term was 0.054 mV sigma input-referred, and
  the rest (0.077 mV sigma) was the change across the hold and the common
  step in the S/H pair, the input capacitors and the preamp.

  The bench's supply current in auto-zero at tt rose by 87 uA (from a
  transient, 671 to 757 uA): 50 uA in the latch, 40 uA in the third stage.

Status
  The row is met at tt. Nominal runs with the 24u/0.25u pair (signoff sim
  ... --corner ss_cold,ff_hot --samples 0, schematic): +0.025 mV at ss_cold
  with READY at 12.1 ns, and +0.025 mV at ff_hot with READY at 8.2 ns. The
  ss_cold run first stopped in its operating point, because the loop through
  the hold flip-flop, the strobe, READY and the flip-flop's clear fell into
  its balanced point. The bench now starts that flip-flop cleared with .ic,
  as the phases and conversion benches do.
