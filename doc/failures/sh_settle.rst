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

Bootstrapped NMOS switch
------------------------

What failed
  We kept the PMOS follower (44 units, 220 uA) and put an 8u NMOS switch
  behind it, its gate bootstrapped from a 0.3 pF capacitor that is charged to
  VDD while HOLD is high and then stacked on FOLLOW, with 0.5 pF of C_SH. Hand
  runs of the sh_settle deck (plain ngspice with the corner header and cell
  netlists that signoff wrote, drawn pair extracted) gave settle_min 0.009 at
  tt and 0.002 at ss_cold. The switch never closed in the first burst.

Cause
  The bootstrap capacitor is charged only during a hold. The bench starts
  tracking from its operating point, as the IP does after wake, and in
  continuous tracking nothing charges the capacitor, so the gate stays low
  until the first hold. A charge pump would need a clock that the S/H does
  not have.

Fix
  Not landed.

Switch at the detector output
-----------------------------

What failed
  A 4u NMOS switch driven by HOLDB sat directly on the detector output, where
  it has 0.7 V or more of gate drive, with C_SH behind it and the PMOS
  follower (170 uA) from C_SH to OUT. The S/H then tracked 0.97 to 0.98 of
  the detector, but the detector itself settled less far. Hand runs as above,
  with a 16u blanking clamp:

  ========  ======================  ======================  ======================
  C_SH      settle_min tt / ss      detector_rf tt / ss     track_min tt / ss
  ========  ======================  ======================  ======================
  0.25 pF   0.823 / 0.847           0.842 / 0.860           0.970 / 0.974
  0.12 pF   0.868                   0.877                   0.981
  ========  ======================  ======================  ======================

Cause
  C_SH adds to the detector's own 0.5 pF, and the emitter charges the sum.
  With the same front end and the previous S/H, detector_rf was 0.930 at tt.

Fix
  Not landed. The S/H must not load the detector.

Follower pair back to the detector level
----------------------------------------

What failed
  In this variant the PMOS follower (40 uA) only drives the gate of an NMOS
  follower (130 uA sink), which brings FOLLOW back to 0.05 to 0.10 V below
  the detector output. There a 4u NMOS switch driven by HOLDB has its full gate
  drive. C_SH is 0.25 pF, and a second PMOS follower (40 uA) drives the
  comparator network from C_SH, so that network's leak no longer lands on
  the held node. The S/H draws 215 uA (design values of the bias units)
  against 170 uA before. The static offsets of the three followers are
  stored by the comparator's auto-zero. It tracks the detector far better
  and keeps droop, slew and wake, but comparator_offset failed at tt
  (`signoff sim signoff/weydet.toml comparator_offset --corner tt`, 30
  samples): -0.625 to +0.575 mV, three samples outside 0.5 mV. That run had
  the comparator network, preamp and phases of the tree at the time, which
  were being changed too, so we ran samples 1 to 15 again by hand from the
  same sample decks with only the S/H put back (Cause).

  The first cut had no capacitor on the sink mirror's gate and, with a 16u
  blanking clamp, settled to 0.874 (tt) and 0.883 (ss_cold), with track_min
  0.947. The NMOS follower lost 4% of the short window's increment while the
  input follower lost none. A 50% larger sink and a 60u follower changed it
  by less than 0.005. The cause was the sink's drain overlap, which kicks
  the mirror's gate as FOLLOW rises, so the sink pulls FOLLOW back for
  several nanoseconds. 1 pF on the mirror gate raised track_min to 0.968,
  10 pF (ideal, diagnosis only) to 0.979, and 3 pF is in the variant. With
  C_SH 0.12 pF and a 60u by 0.2u output follower the S/H then tracked
  0.977, but droop failed
  (`signoff sim signoff/weydet.toml droop --corner X --at temp=85`):

  ======================================================  ========  ========  ========
  variant (droop mV at 85 C)                              tt        ss_cold   ff_hot
  ======================================================  ========  ========  ========
  C_SH 0.12 pF, output follower 60u x 0.2u at 70 uA       +1.63     +0.54     +3.94
  C_SH 0.35 pF, output follower 30u x 0.13u at 70 uA      +0.33     +0.14     +0.66
  ======================================================  ========  ========  ========

  The output follower's gate current charges C_SH. With that gate driven
  from a copy of the held node (ideal, diagnosis only) the first row's
  ff_hot droop was -0.35 mV, so the follower alone put about 26 pA on C_SH.
  Hand runs of the droop deck at ff_hot and 85 C:

  ===================================================================  ========  ==================
  C_SH, switch, output follower                                        droop mV  settle_min tt
  ===================================================================  ========  ==================
  0.12 pF, 6u, 60u x 0.2u at 70 uA                                     +3.94     0.920 (12u clamp)
  0.12 pF, 6u, 10u x 0.13u at 70 uA                                    +1.70
  0.25 pF, 6u, 30u x 0.13u at 70 uA                                    +0.94
  0.35 pF, 3u, 30u x 0.13u at 70 uA                                    +0.70     0.811
  0.50 pF, 3u, 30u x 0.13u at 70 uA                                    +0.49     0.772
  0.35 pF, 6u, 30u x 0.13u at 70 uA                                    +0.66     0.833
  0.35 pF, 6u, 30u x 0.13u at 50 uA, 130 uA sink                       +0.38     0.840
  0.20 pF, 8u, 30u x 0.13u at 40 uA, 130 uA sink                       +0.49     0.855
  0.25 pF, 4u, 30u x 0.13u at 40 uA, 130 uA sink (final)               +0.40     0.843
  ===================================================================  ========  ==================

  The settle figures of this table are hand runs of the sh_settle deck with
  the 48u clamp unless marked, and with XRSH on its own capacitor, which was
  tried and not landed (doc/failures/settle_match.rst). The first six rows
  have a 100 uA sink and a 40u NMOS follower, the last three a 130 uA sink
  and a 60u one. We took 4u and 0.25 pF over 8u and 0.2 pF, because the
  switch's charge lands on C_SH at the hold. In sh_slew at tt the first cut (6u,
  0.12 pF) dropped both held nodes by about 32 mV at the hold, 2.9 mV more
  on the side with 41 mV less signal, and a mismatch of that pedestal is not
  stored by the auto-zero.

  Its figures from `signoff sim signoff/weydet.toml BENCH --corner X`, with `--at temp=85`
  for droop, drawn pair extracted and the other blocks' schematics:

  ========  =====================  ===================  ========  ==========  ========
  corner    settle_rf / settle_tn  track_rf / track_tn  droop mV  slew mV/ns  wake us
  ========  =====================  ===================  ========  ==========  ========
  tt        0.824 / 0.877          0.942 / 0.949        +0.28     176         1.33
  ss_cold   0.843 / 0.883          0.947 / 0.951        +0.11     193         1.56
  ff_hot    0.812 / 0.881          0.941 / 0.949        +0.40     174         1.11
  ========  =====================  ===================  ========  ==========  ========

  That S/H tracks 0.94 to 0.95 of its detector in the window, against 0.40
  to 0.66 for the S/H in the tree. The conversion at tt, +6 dBm, high range,
  read code 511 (+0.01 dB) and 1.386 mW with it, on a tree that also
  carried changes to the comparator. The bench's held figures are read before the
  switch's charge lands. In sh_slew the held steps at tt are 45.7 mV on the
  RF side and 4.4 mV on the tone side, against 50.1 and 9.2 mV settled in the
  50 ns burst. At rest in the sh_settle deck at tt the supply drew 949 uA
  against 838 uA with the previous S/H (hand runs), so the pair draws 111 uA
  more, not the 90 uA of the design values.

Cause
  Samples 1 to 15 read -0.625 to +0.575 mV (sigma 0.29 mV) with this S/H
  and -0.125 to +0.175 mV (sigma 0.09 mV) with the S/H in the tree, each run
  from the same sample deck with only the S/H's netlist changed. The device
  count differs, so the draws are not the same ones, but the spread is three
  times larger. The bench steps both inputs by 70 mV, so a gain mismatch of
  0.5% between the two S/H alone gives 0.35 mV. This S/H has an NMOS
  follower with a gain of about 0.85 from body effect, a sink mirror of its
  own, and a switch whose charge at the hold depends on the level (2.9 mV
  for 41 mV of signal at C_SH 0.12 pF in sh_slew). We did not separate
  these terms.

Fix
  Not landed. spice/sh.spice stays as it was, so review_sh_settle is still
  missed at 0.36 to 0.57. The variant's sizes are given above. Even with this
  S/H the row needs the front end to settle faster, because the detector
  reaches only about 0.86 to 0.89 of its increment on the RF side and 0.92
  on the tone side by the hold. doc/failures/settle_match.rst gives the cause
  and a dummy for the blanking clamps that mends it, which needs a BLANKB port
  on the range net.

Follower pair with a sleep cut and matched gain
-----------------------------------------------

What failed
  The follower pair above failed sleep at ff_hot (2.87 uA against 1 uA) and
  comparator_offset at tt. For sleep we ran one S/H alone in a hand deck at
  ff_hot and 85 C with VBP on VDD and a sense source in every drain. It drew
  0.76 uA with the input at 0.4 V and 0.97 uA at 0.7 V, against 12 nA for the
  S/H in the tree, and 0.75 to 0.96 uA of it ran from VDD through XFOLLOW into
  XSINK. A PMOS in the follower's drain, gated by VBP (XCUT, 48u by 0.5u), cut
  that to 19 nA in the same deck.

  The first try for the offset added a half-size NMOS dummy (2u, gate on HOLD)
  on C_SH and an 8u by 2u mirror diode. The diode lowered the sink current and
  settle_min to 0.813 / 0.821 / 0.808 (tt / ss_cold / ff_hot), and the dummy's
  gate current on C_SH raised droop at ff_hot and 85 C from +0.45 to +3.52 mV.
  A quarter-size dummy gave +1.86 mV and a PMOS dummy on HOLDB +1.69 mV. Its
  30-sample comparator_offset run read -0.825 to +0.725 mV, but on a preamp
  that was changed while it ran, so we do not use those figures.

  To find the terms we ran a hand deck of the two S/H alone (bias block, both
  inputs stepped by 70 mV through 1.7 kohm into 0.5 pF, hold through the
  buf_4 and inv_4 of the droop bench, kit mismatch with seeds 1 to 30) and
  read the spread of the RF-minus-tone increment at each node:

  ===============================================  ========  ========  ========  ========
  variant (sigma of the increment difference, mV)  FOLLOW    HELD      OUT       OUT
                                                   tracking  held      tracking  held
  ===============================================  ========  ========  ========  ========
  S/H in the tree                                                      0.021     0.036
  follower pair as above                                               0.115     0.142
  XOUT 0.26u                                       0.080     0.135     0.078     0.131
  XOUT 0.26u, switch 2u, C_SH 0.5 pF               0.080     0.089     0.079     0.088
  XOUT 0.26u, XFOLLOW 0.26u                        0.064     0.120     0.053     0.112
  ===============================================  ========  ========  ========  ========

  A switch of 2u with 0.5 pF nearly removed the hold's share, but settle_min
  at ss_cold fell to 0.743 (0.703 with XFOLLOW at 0.26u). 8u with 0.5 pF and
  6u with 0.37 pF did not reduce the spread. XOUT at 30u by 0.26u raised droop
  at ff_hot and 85 C to +1.22 mV, and 15u by 0.26u to +1.28 mV.

  With XCUT 48u, XFOLLOW 60u by 0.26u and XOUT 20u by 0.2u, comparator_offset
  at tt over 30 samples read -0.475 to +0.325 mV (sigma 0.179), sleep at
  ff_hot 0.869 uA, but review_follower_slew at ff_hot fell to 145.1 mV/ns
  (`signoff sim ... sh_slew --corner tt,ss_cold,ff_hot`: 152.9 / 176.7 /
  145.1). Hand runs of sh_slew at ff_hot:

  ===============================================  ============
  XCUT, XFOLLOW                                    slew mV/ns
  ===============================================  ============
  48u, 60u by 0.13u                                158.1
  48u, 120u by 0.26u                               135.2
  96u, 60u by 0.26u                                149.9
  48u, 60u by 0.2u                                 152.1
  ===============================================  ============

  XCUT 96u with XFOLLOW 60u by 0.2u met slew (152.1 mV/ns at ff_hot in a
  hand run) but comparator_offset read -0.525 to +0.275 mV, with sample 27
  outside. These figures are from `signoff sim` with a copy of the
  configuration whose schematic pointed at the variant, drawn pair extracted
  and the other blocks' schematics of the tree at the time. With the S/H in
  git and the same tree, 12 samples read -0.175 to +0.325 mV (sigma 0.155).

Cause
  Sleep: with the mirror off the sink still leaks about 7 nA per micron at
  ff_hot and 85 C, and the minimum-length follower with VDD on its drain
  feeds it. Offset: most of the spread was tracking, not the hold. The output
  follower and the NMOS follower were both at minimum length, and their output
  conductance set a gain that differs between the sides by about 0.2%, which
  the 70 mV common step turns into 0.1 to 0.15 mV. A dummy on C_SH adds its
  own charge mismatch and, with its gate at VDD through the hold, gate current
  that C_SH of 0.25 pF cannot take at 85 C. The longer NMOS follower slews
  slower, and the drop across XCUT costs it more, so XCUT was widened.

Fix
  The candidate is the follower pair with XCUT 192u by 0.5u in the
  NMOS follower's drain, XFOLLOW 60u by 0.26u, XOUT 20u by 0.2u, no dummy, the
  4u switch and 0.25 pF. comparator_offset at tt over 30 samples reads
  -0.475 to +0.275 mV (sigma 0.177), from a copy of the configuration with
  this S/H, so review_comparator_residual (3 sigma within 0.25 mV) is still
  missed at 0.56 mV. The other figures are from `signoff sim
  signoff/weydet.toml BENCH --corner X`, with `--at temp=85` for droop and
  sleep at ff_hot, drawn pair extracted and the other blocks' schematics:

  ========  =====================  ===================  ========  ==========  ========
  corner    settle_rf / settle_tn  track_rf / track_tn  droop mV  slew mV/ns  wake us
  ========  =====================  ===================  ========  ==========  ========
  tt        0.816 / 0.868          0.933 / 0.939        +0.37     159.7       1.38
  ss_cold   0.838 / 0.876          0.941 / 0.945        +0.17     184.2       1.61
  ff_hot    0.805 / 0.871          0.931 / 0.937        +0.87     152.0       1.17
  ========  =====================  ===================  ========  ==========  ========

  Sleep at ff_hot and 85 C reads 0.945 uA from the copy of the configuration
  with this S/H (0.869 uA with XCUT 48u), against 0.85 uA before. Wider XCUT
  leaks more in sleep. Sleep at tt and ss_cold was not run on this netlist.
  review_sh_settle is still missed, since the detector itself reaches only
  0.86 to 0.89 of its increment on the RF side by the hold.

  It is not landed. On a copy of the tree with this S/H and the comparator
  of this revision, `signoff sim signoff/weydet.toml model_sys --corner
  tt,ss_cold,ff_hot` gave sys_db -0.67, -0.42 and -1.01 dB, so the own row
  model_systematic, met with the S/H in the tree (-0.29, +0.55 and
  -0.57 dB), is missed at ff_hot. The model's fit of the short window's
  settling (one time constant a side from 2.5 and 4 ns windows) left an rms
  residual of 0.030 to 0.041 against 0.004 to 0.007, so the model must be
  characterised again on this S/H before it can land. spice/sh.spice stays
  as it was.

  On the same copy the agreement bench (`signoff sim signoff/weydet.toml
  agreement --corner tt,ss_cold,ff_hot`, 5 ns bursts, RF kept up until the
  hold) converted to codes 160, 170 and 167, that is -0.06, +0.47 and
  +0.32 dB for review_burst_error, and a conversion at ss_cold, -4 dBm,
  low range, read code 331 (+0.22 dB, 1.18 mW). The faster S/H takes the
  error at tt within the row, but not at ss_cold and ff_hot, where the
  detectors' own start after release still differs between the sides.
