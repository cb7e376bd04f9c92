Comparator offset storage
=========================

The input clamps of the comparator network open at the rising edge of PA_EN
(AZ from PA and the window ramp in the phases block), and the output clamps
open as the window ramp ends (AZLATE, also from the phases block), one gate
ahead of WIN. The preamp's output pole is 3.8 kohm into 74 fF offset
capacitors, against 11 kohm into 0.25 pF at first.
benches/review/comparator_storage.sp measures the delay, the window margin
and the preamp's response to a held step in a replica network, started about
0.1 ns after its input clamps open.

Output clamps after the window
------------------------------

What failed
  With an 18 kohm rppd into 0.13 pF (RC 2.3 ns) between AZ and AZLATE, the
  output clamps opened 2.37 ns after PA_EN at tt against a window delay of
  2.38 ns, and 3.20 ns at ss_cold against 2.70 ns (comparator_storage at tt
  and ss_cold, schematic, run through a copy of the configuration that lists
  the deck).

Cause
  The RC delay and the kit buffer that senses it moved by 1.36 between tt and
  ss_cold, while the window ramp moves by 1.13. The rppd and the MIM
  capacitor are both 10% slow at ss_cold, and the buffer's threshold and its
  gates add more.

Fix
  With 97 fF AZLATE still fell only 0.04 ns before the window at ss_cold.
  The capacitor became 89 fF (RC 1.6 ns), and AZLATE fell 1.47, 1.85 and
  2.52 ns after PA_EN at ff_hot, tt and ss_cold, 0.78, 0.53 and 0.17 ns
  before the window opened.

Offset capacitors unequal
-------------------------

What failed
  A first netlist changed XOSP to 74 fF and left XOSN at 0.25 pF. The nominal
  trip point was -0.425 mV at tt (comparator_offset, one sample), against
  +0.025 mV before. The latch needed -7 mV at its inputs to balance.

Cause
  The two sides of the network were unequal, an error in the netlist rather
  than in the design.

Fix
  Both are 74 fF. The nominal trip point is +0.025 mV again.

Step response taken from a floating node
----------------------------------------

What failed
  A first version of the bench put a charge step on PIP through 0.2 fF and
  read the preamp's time constant from it: 0.42 ns at tt, a delay of 3.97
  time constants. A held step from a source into a replica network gave
  0.78 ns for the same preamp.

Cause
  The charge on PIP leaks back through the input capacitor as the S/H
  follower restores SHRF, so the input falls to 70% of its first value within
  about 3 ns. Its final output is then smaller, and the 63% level comes early.

Fix
  The bench drives a replica network's input from a 2400:1 divider, which
  holds the step, and takes the final value 15 ns after PA_EN.

Preamp gain too low for the latch
---------------------------------

What failed
  With 6.3 kohm loads in the first two stages, the gain from the S/H outputs
  to the preamp outputs was 26 at tt (comparator_storage), and the gain from
  the bench's step to the latch inputs was 13.8. Over the 30 mismatch samples
  at tt, with the S/H of the previous revision, comparator_offset read -0.275
  to +0.225 mV with a sigma of 0.130 mV, against 0.112 mV before (`signoff
  sim` of comparator_offset with `--samples 30`, schematic). The latch's
  share, the difference it needed at its inputs over the gain, was 0.103 mV
  sigma.

Cause
  The latch's own offset, about 1.4 mV sigma from its 8 um2 input pair, is
  divided by the gain to its inputs, and the 74 fF offset capacitors against
  the latch's input capacitance give up about 40% of the preamp's gain.

Fix
  The first two loads became 7.8 kohm, so each stage's output sat near 0.33 V
  and the gain from the S/H outputs was 37 at tt (comparator_storage). This
  costs about 15% in the time constant. With the S/H of the previous
  revision, the 30 samples now read -0.225 to +0.225 mV, mean +0.017 mV and
  sigma 0.105 mV, with the latch's share at 0.068 mV sigma and a gain of 20
  from the step to the latch inputs (same command).

Output clamps from an RC after AZ
---------------------------------

What failed
  With AZLATE made inside cmpnet from AZ by an 18 kohm rppd into 89 fF, the
  output clamps opened 1.25, 1.59 and 2.17 ns after the input clamps at
  ff_hot, tt and ss_cold, 1.57, 1.77 and 2.25 times the preamp's 63% step
  time of 0.80, 0.90 and 0.96 ns. Of the step that the input clamps leave,
  14.7, 10.7 and 5.9% reached the latch (comparator_storage, schematic).

Cause
  The RC delay and its buffer spread by 1.7 over the corners, against 1.2
  for the window ramp, so a delay that ends before the window at ss_cold is
  short at ff_hot.

Fix
  AZLATE is now an a21oi of AZEND and CMP_EN with HOLD in the phases block,
  so it falls as the ramp ends. The delay became 1.99, 2.06 and 2.25 ns, and
  AZLATE fell 0.057, 0.079 and 0.116 ns before WIN (`signoff sim
  signoff/weydet.toml comparator_storage --corner X --samples 0` at ff_hot,
  tt and ss_cold, schematic). With the same preamp this gave tau_ratio 2.49,
  2.30 and 2.34, and unstored_pct 0.13, 3.1 and 5.9, so the preamp had to
  be faster too.

Preamp too slow for the window delay
------------------------------------

What failed
  With the delay from the ramp and the preamp at 250 uA (7.8, 7.8 and
  5.2 kohm loads, a 24u/0.25u input pair), tau_ratio was 2.49, 2.30 and 2.34
  at ff_hot, tt and ss_cold (same command).

Cause
  The three poles are of similar size. The third is set by the 74 fF offset
  capacitors, which do not shrink when the stage gets more current, and the
  first by the input pair's drains and the second stage's gates.

Fix
  The stages take 90, 90 and 150 uA (330 uA in all) on 6.1, 6.1 and
  3.8 kohm loads, which keeps each output level. The loads are rppd 0.5 um
  wide, half the length and area of 1 um ones, for less capacitance. We
  chose this from a sweep of the preamp alone, loaded by the offset
  capacitors and clamped output nodes. There a wider third-stage pair lost
  as much speed as it gained gain. See the next section for the input pair.

Short input pair
----------------

What failed
  With the input pair at 24u/0.13u and 1 um loads, tau_ratio was 3.46, 3.22
  and 3.33 at ff_hot, tt and ss_cold (same command), but the trip point
  spread widely. The 30 mismatch samples of comparator_offset at tt read
  -0.525 to +0.575 mV with a sigma of 0.219 mV (the decks of `signoff sim
  signoff/weydet.toml comparator_offset --corner tt`, with their sample
  seeds, run two at a time and read by tools/comparator_post.py). On the
  same decks the previous preamp gave +0.175 and -0.175 mV in samples 23 and
  28, where this one gave +0.575 and -0.525 mV.

Cause
  The pair's area fell from 6 to 3.1 um2, so its offset, and with it the
  offset stored at the preamp's output, grew. With the same currents and a
  24u/0.25u pair, samples 23 and 28 read +0.225 and -0.175 mV. A 32u/0.18u
  pair with a narrower third stage gave +0.275 and -0.275 mV.

Fix
  The pair is 24u/0.25u again, and the 0.5 um loads and a 150 uA third
  stage make up most of the speed. The 63% step time is 0.60, 0.67 and
  0.72 ns, tau_ratio 3.30, 3.06 and 3.14, and unstored_pct -2.1, -0.5 and
  +2.0 at ff_hot, tt and ss_cold (`signoff sim signoff/weydet.toml
  comparator_storage --corner X --samples 0`). The gain from the S/H outputs
  is 20.9, 29.7 and 43.5, against 25.7, 37.4 and 57.0 before. The nominal
  trip point of comparator_offset stays at +0.025 mV at tt.

Status
  The output clamps open 1.99 to 2.25 ns after the input clamps, at least
  3.06 times the preamp's 63% step time at every corner, and AZLATE falls
  0.057 ns (ff_hot) to 0.116 ns (ss_cold) before WIN. At most 2.1% of a step
  that the input clamps leave is left unstored. The negative values are an
  output above its final value when the output clamps open. In a copy of an
  earlier ff_hot run of the bench that writes the waveforms (the 24u/0.13u
  pair, unstored_pct -2.6 there), the replica's output peaked at 12.29 mV
  about 2.6 ns after the step and fell to 11.83 mV by 7 ns, while the
  difference at its inputs stayed within 1 uV. We have not traced this slow
  4% tail yet. The preamp takes 80 uA more than before, and its gain at tt
  is 29.7, just under 30.

  Over the 30 mismatch samples of comparator_offset at tt the trip point
  reads -0.225 to +0.325 mV, mean -0.017 mV and sigma 0.149 mV, a 3-sigma of
  0.45 mV against the 0.25 mV row (the sample decks run two at a time, as
  above, with spice/sh.spice as it then stood). With the previous preamp and
  the S/H of the previous revision the 3-sigma was 0.332 mV. We have not run
  the 30 samples with the previous preamp and this S/H, so how much of the
  rise is the preamp's is not known. The difference left at the latch inputs
  with no step was 0.084 mV sigma referred to the input, larger than the
  latch's share, and in sample 19 with the 6.3 kohm loads (a copy of the run
  that prints the differences over time) the 70 mV common step moved a
  20 mV stored output offset by 2 mV, 0.06 mV at the input, and the hold
  step added 0.055 mV.
