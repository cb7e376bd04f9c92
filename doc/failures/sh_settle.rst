S/H too slow for a 2.5 ns window
================================

What failed
  review_sh_settle needs the S/H output at the hold to reach 90% of the
  increment that a long window settles to, with 80 mV bursts at the bases in
  a 2.5 ns window (benches/sh_settle.sp). `signoff sim signoff/weydet.toml
  sh_settle --corner tt,ss_cold,ff_hot`, with the drawn pair extracted and the
  other blocks' schematics of the present tree, gives:

  ========  ==========  ==========  ===========  ===========
  corner    settle_rf   settle_tn   detector_rf  detector_tn
  ========  ==========  ==========  ===========  ===========
  tt        0.488       0.532       0.880        0.927
  ss_cold   0.358       0.386       0.894        0.930
  ff_hot    0.571       0.623       0.871        0.934
  ========  ==========  ==========  ===========  ===========

  Note that the RF detector output itself reaches only 0.87 to 0.89 of its
  settled increment by the hold, so no S/H behind it can meet the row on the
  RF side until the front end settles faster. The hand runs below used the
  range net and phases of the previous revision, where the detector output
  reached 0.94 (RF) and 0.95 (tone) at ss_cold.

Cause
  The transmission gate sits in a dead band at ss_cold. The PMOS follower puts
  it at 0.75 V, so the NMOS half has 0.39 V of gate drive at 1.14 V and is off,
  and the PMOS half has about 0.05 V of overdrive even with its body on the
  follower output. A 40u lv PMOS with body on source measures 1.8 kohm there at
  ss and -40 C (27 kohm at 0.65 V, 450 ohm at 0.85 V). A wider PMOS switch does
  not help. In the bench, 40u with its body on the follower gave 0.54 and 80u
  gave 0.38, because the switch stays near threshold and the follower then
  drives the larger switch's own capacitance too.

  We then moved the level down to where an NMOS switch has its full drive. The
  PMOS follower (16 units, 80 uA) drives an NMOS follower (160u/0.13u) with a
  200 uA sink mirrored inside the block from one VBP unit. That puts a 24u NMOS
  switch with a half-size dummy at 0.22 V at ss_cold and 0.47 V at ff_hot, into
  0.5 pF. Hand runs of the bench (plain ngspice, the same corner headers)
  gave settle_min 0.913 at ss_cold and 0.903 at ff_hot, and track_min (the S/H
  share over the detector's own share) 0.969 and 0.972. The droop runs below
  are `signoff sim signoff/weydet.toml droop --at temp=85` and hand runs of
  the same deck. But droop at 85 C went to +1.27 mV at tt and
  +8.14 mV at ff_hot. Two leaks move the held node up:

  ============================================  ==============  ==================
  S/H variant (ff_hot, 85 C, droop bench)       with cmpnet     S/H alone
  ============================================  ==============  ==================
  landed S/H, 1 pF                              +0.35 mV        -0.70 mV
  NMOS switch and dummy, 0.5 pF                 +8.14 mV        +6.52 mV
  NMOS switch without dummy, 0.5 pF             +1.87 mV        -0.33 mV
  NMOS switch without dummy, 1 pF               +0.91 mV        -0.19 mV
  ============================================  ==============  ==================

  The NMOS dummy's gate sits at VDD over an inverted channel at the held
  level all through the hold, and its gate current (about 100 pA/um2 at ff_hot
  and 85 C) charges the node. The comparator network adds about 50 pA through
  its input capacitor, which the preamp's input gate leakage drives, and all of
  that current lands on C_SH. The landed S/H's own leak (-0.7 mV) happens to
  cancel it at 1 pF. So droop needs about 1 pF and no NMOS dummy biased into
  inversion at VDD, and at 1 pF the NMOS follower needs about twice the current
  to settle in time. That brings the followers to about 0.8 mW against the
  1.6 mW power limit.

Fix
  Not landed. spice/sh.spice stays as it was, so review_sh_settle is still
  missed (0.358 at ss_cold). The candidate's sizes are given above, and its
  netlist is not kept in the tree. Ways still open are a
  bootstrapped NMOS switch at 1 pF, which keeps the gate drive at VDD at any
  level and needs no inverted dummy, and a preamp input that leaks less into
  the floating input node.

  The bench's tone starts from a zero crossing. A cosine that starts at its
  peak steps REFIN by the tone amplitude, kicks REFC from 0.20 V to 0.02 V and
  VCM by 60 mV, and leaves the detector's rest drifting by 0.8 mV/ns at 10 ns
  and still 0.1 mV/ns at 50 ns. Started from a zero crossing, the rest is
  within 0.02 mV from 10 ns on. This is why the bench can start its first
  burst at 20 ns.

NMOS follower at 1 pF
---------------------

What failed
  We kept 1 pF of hold capacitor and the NMOS follower with a plain NMOS
  switch, and left out the dummy, so nothing on the held node is biased into
  inversion during the hold. Droop is then met at every corner, but the S/H
  tracks only 0.92 to 0.95 of the detector output and review_follower_slew
  is missed by a wide margin. The figures are from `signoff sim
  signoff/weydet.toml` (sh_settle, droop with `--at temp=85`, sh_slew) on
  the drawn pair extracted and the other blocks' schematics. The slew figures
  marked (hand) come from copies of the sh_slew deck cut at 107 ns, which
  give the same slew_mv_ns as the full deck. Currents are the design values
  of the bias units (the landed S/H draws 170 uA).

  =============================  ======  =====================  =====================  =====================  ===================
  variant (1 pF, no dummy)       uA/S/H  settle_min tt/ss/ff    track_min tt/ss/ff     droop mV tt/ss/ff      slew mV/ns tt/ss/ff
  =============================  ======  =====================  =====================  =====================  ===================
  60 uA PMOS, 150 uA sink, 24u   215     0.804 / 0.826 / 0.794  0.917 / 0.926 / 0.918  +0.23 / +0.05 / +0.92  86 / 100 / 83
  100 uA PMOS, 200 uA sink, 24u  305     ss 0.837               ss 0.939                                      ff 103 (hand)
  100 uA PMOS, 200 uA sink, 48u  305     ss 0.842               ss 0.945               +0.18 / +0.02 / +0.79  95 / 113 / 91
  80 uA PMOS, 250 uA sink, 48u   335     0.830 / 0.847 / 0.819  0.947 / 0.951 / 0.948  +0.19 / +0.03 / +0.82  99 / 115 / 96
  =============================  ======  =====================  =====================  =====================  ===================

  A 320u NMOS follower instead of 160u changed track_min at ss_cold by less
  than 0.003. With the follower's PMOS 40u wide, or its well on VDD, the slew
  at ss_cold went from 100 to 87 and 93 mV/ns (hand).

Cause
  The slew row reads the follower output, and with a low-resistance switch
  that node carries C_SH and the comparator network's input directly, about
  1.5 pF. The detector output rises in steps of 40 to 50 mV, one for each
  carrier peak, and the NMOS follower answers each step with its own time
  constant, so its slope is set by gm over 1.5 pF rather than by a current
  limit. The landed S/H passes the row only because its 4u PMOS switch keeps
  C_SH away from the follower output. Doubling the sink current raised the
  slew by about 15%, far short of the 1.5 to 1.8 times needed at ff_hot.

  Hand runs of the sh_settle deck at ss_cold with the 250 uA variant show
  where the lag sits. The PMOS follower output keeps the detector's own share
  (0.892), the NMOS follower output falls to 0.854 and the hold node to 0.847.
  With the sink replaced by an ideal 250 uA source track_min rose only to
  0.957, with 400 uA of sink to 0.959, and with 0.5 pF of hold capacitor to
  0.965. The follower output also creeps by about 1% of the increment over
  the 17.5 ns window, so part of the shortfall does not scale with gm. These
  runs used ideal sources and changed sizes for diagnosis only.

  Droop is not the problem here. The switch's own junction leaks the held
  node down by a few tenths of a millivolt at ff_hot and 85 C, which offsets
  part of the comparator network's leak, and the 48u switch is better than
  the 24u one for that reason.

Fix
  Not landed. spice/sh.spice stays as it was. The variants' sizes are in the table above,
  and their netlists are not kept in the tree. With C_SH near 1 pF for droop, a follower
  that meets both review_sh_settle and review_follower_slew needs a lower
  output impedance than a source follower gets from about 300 uA, or a load
  on its output node that does not include the comparator network's 0.5 pF.
  The comparator_offset row was not run on any of these variants.
