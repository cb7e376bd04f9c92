RF and tone settle apart in a 2.5 ns window
===========================================

What failed
  review_settle_match needs settle_diff, the RF side's settled share minus
  the tone side's in benches/sh_settle.sp, within +-0.02 at every corner. With
  the S/H of the previous revision it was -0.044 (tt), -0.028 (ss_cold) and
  -0.052 (ff_hot), and the detector outputs alone already differed by 0.047 at
  tt (detector_rf 0.880, detector_tn 0.927). With the follower-pair S/H of
  doc/failures/sh_settle.rst (not landed) and the front end as it is,
  `signoff sim signoff/weydet.toml sh_settle --corner tt` (and ss_cold,
  ff_hot), drawn pair extracted and the other blocks' schematics, gives the
  table below. The difference is larger than with the S/H in the tree,
  because this S/H passes the detectors' own difference on, where the other
  holds only half of either increment.

  ========  ==========  ==========  ===========  ===========  ===========
  corner    settle_rf   settle_tn   settle_diff  detector_rf  detector_tn
  ========  ==========  ==========  ===========  ===========  ===========
  tt        0.824       0.877       -0.053       0.875        0.924
  ss_cold   0.843       0.883       -0.039       0.891        0.928
  ff_hot    0.812       0.881       -0.068       0.864        0.928
  ========  ==========  ==========  ===========  ===========  ===========

Cause
  The blanking clamps' own channel charge. When BLANK falls, each 48u clamp
  puts its channel charge on its driven node and on VCM. The driven node and
  the base behind C_S dip, and the detectors start late. The tone side loses
  the charge into REFC (41 pF), while the RF side has only RFC (5.1 pF), and
  RFC also follows the VCM sag through XRSH within the window.

  The runs below are hand runs of the sh_settle deck at tt with the corner
  header and cell netlists that signoff wrote (the drawn pair extracted),
  with the previous S/H unless marked. Levels are means over one carrier
  period, 0.5 ns after release, against rest.

  =============================================  ===========  ===========
  run                                            detector_rf  detector_tn
  =============================================  ===========  ===========
  as in the bench                                0.875        0.929
  tone gated by the RF's envelope                0.874        0.930
  RF running before PA_EN                        0.870        0.932
  RF in phase with the tone (rfphase=0)          0.877        0.930
  XRSH disconnected                              0.884        0.933
  XRSH into 10 pF instead of VCM                 0.874        0.932
  clamp 16u                                      0.930        0.957
  clamp 8u                                       0.941        0.967
  =============================================  ===========  ===========

  So the envelopes before release do not matter. With no carrier on either
  side, both driven nodes step by -10 mV at release, both bases by -9 mV and
  VCM by -4.5 mV, and the detector outputs dip by 4.5 mV. By 2.5 ns after
  release TONE is back within 1.1 mV, but RFM is still 4.3 mV low, with RFC
  4.1 mV and VCM 5.6 mV low. The carrier adds a step that depends on its
  phase at release. RFM steps by -24.7 mV with the RF 90 degrees from the
  tone and by +3.5 mV in phase with it, while TONE steps by +5.8 mV.

  A smaller clamp injects less, but it also holds the tone less well during
  rest, which was the failure of doc/failures/tone_rest_leak.rst. The tone
  detector's rest then rises over the RF detector's (lift, basetn minus
  baserf in the bench). These runs have the follower-pair S/H.

  =========  ===========================  ===================  ====================
  clamp      settle_min tt / ss / ff      settle_diff tt/ss    lift mV tt / ss
  =========  ===========================  ===================  ====================
  48u        0.858 / 0.868 / 0.858        -0.029 / -0.024      0.03 / 0.06
  24u        0.897 / 0.907                -0.016 / -0.013      0.22 / 0.42
  16u        0.914 / 0.925                -0.009 / -0.006      0.52 / 1.01
  12u        0.907 / 0.921 / 0.901        -0.014 / -0.008      0.81 / 1.49
  =========  ===========================  ===================  ====================

  All rows have C_SH 0.12 pF. The 12u row is from signoff sim with 1 pF on
  the S/H's mirror. The 48u row is from signoff sim, and the 24u and 16u rows
  from hand runs, with 3 pF on the mirror and XRSH on its own capacitor (see
  Fix). A lift of 1 mV is 2.7% of the tone's increment, read straight into
  the conversion, so we kept 48u.

  Other changes that did not help enough, at tt with the 48u clamp and,
  unless marked, 1 pF on the S/H's mirror:

  ==========================================================  ==========  ===========
  change                                                      settle_min  settle_diff
  ==========================================================  ==========  ===========
  none (S/H with C_SH 0.12 pF and 1 pF on its mirror)         0.831       -0.053
  VCM decoupling 10 pF to 30 pF                               0.844       -0.037
  VCM decoupling 110 pF (ideal, diagnosis only)               0.848       -0.029
  an 8u clamp releasing 0.2 ns after a 48u one                0.774       -0.062
  clamp gate RC 0.1 ns instead of 0.2 ns (as the 48u row)     0.888       -0.026
  ==========================================================  ==========  ===========

  A later release for the small clamp put all of the large clamp's charge
  into VCM, which sagged further. A faster gate helps the settling but
  leaves more of the carrier phase in the result, and it halves the gate
  filter's margin against the crosstalk of doc/failures/blank_crosstalk.rst.

Fix
  Not landed. We tried returning XRSH to its own 5.1 pF instead of VCM
  (spice/atten.spice), so that RFC does not follow the VCM sag. With the
  follower-pair S/H this took settle_diff to -0.030 (tt), -0.026 (ss_cold) and
  -0.034 (ff_hot), and settle_min to 0.843, 0.854 and 0.843. But RFC then
  settles to VCM through 5 kohm alone, in 25 ns, and the long window moved
  the other way. detector_mismatch at tt (`signoff sim signoff/weydet.toml
  detector_mismatch --corner tt`, 50 samples) read -0.59 to -0.25 mV, and a
  nominal hand run of its deck -0.42 mV against +0.11 mV with the present
  attenuator. That is a new systematic of 2% in every conversion, so the
  attenuator stays as it was.

  What would mend it is a dummy on each driven node that takes up the clamp's
  charge. That needs the complement of BLANK in the range net, which has no
  such port today. We ran it by hand with a port BLANKB on rangenet, driven by
  a kit inverter (sg13g2_inv_2) from BLANK, and a dummy NMOS with source and
  drain on IN and its gate behind the same 2 kohm and 100 fF as the clamp's.

  ===========================  =====================  ========================  ==================
  dummy, XRSH                  settle_min tt/ss/ff    settle_diff tt/ss/ff      lift mV tt/ss/ff
  ===========================  =====================  ========================  ==================
  16u, XRSH on VCM (as it is)  0.941 / 0.991 / 0.901  -0.015 / -0.016 / -0.017  0.05 / 0.11 / 0.07
  24u, XRSH on its own 5.1 pF  0.997 / 1.060 / 0.946  +0.020 / +0.004 / +0.033  0.08 / 0.16 / 0.08
  16u, XRSH on its own 5.1 pF  0.952 / 1.000 / 0.915  +0.006 / -0.004 / +0.013  0.07 / 0.13 / 0.07
  12u, XRSH on its own 5.1 pF  0.926 / 0.963 / 0.901  -0.003 / -0.009 / +0.001  0.06 / 0.11 / 0.07
  ===========================  =====================  ========================  ==================

  These are hand runs with the follower-pair S/H and the 48u clamp. A share above 1
  means that the dummy takes up more than the clamp put down, and the
  detector overshoots its settled level.

  With that S/H, a 16u dummy meets both rows at every corner with the
  attenuator as it is, narrowly at ff_hot, and keeps the 48u clamp, so the tone's rest stays
  within 0.11 mV of the RF's. It needs BLANKB on both range nets in
  spice/weydet_core.inc and in every bench that places them.
  That is not landed yet, and base_gain, detector_mismatch and wake have not
  been run with it.

  With the S/H of the tree, the 16u dummy alone (BLANKB from a kit inverter
  on BLANK, XRSH on VCM) gave settle_min 0.601, 0.447 and 0.681 and
  settle_diff -0.026, -0.021 and -0.016 at tt, ss_cold and ff_hot (`signoff
  sim signoff/weydet.toml sh_settle --corner tt,ss_cold,ff_hot` on a copy of
  the previous revision with the dummy added). It made the whole IP read
  further high with 5 ns bursts: the agreement bench at tt (same copy, RF
  kept up until the hold) converted to code 179, +0.92 dB, against 171,
  +0.52 dB, without it. The dummy and its gate also load the driven node
  while the window is open, so review_base_gain fell from 0.773 to 0.692 at
  tt (base_gain, same copy). The dummy is not landed.

Carrier phase
  The held difference moves with the carrier phase at release by about
  0.015. The bench's rfphase sets the RF's phase against the tone in
  degrees, 90 by default (`signoff sim signoff/weydet.toml sh_settle --corner
  tt --at rfphase=0,90,180,270`, follower-pair S/H), and hand runs of the same
  deck give the 16u dummy's figures.

  ========  ===========  ===========  ===========  ======================
  rfphase   settle_rf    settle_tn    settle_diff  settle_diff, 16u dummy
  ========  ===========  ===========  ===========  ======================
  0         0.830        0.878        -0.049       -0.014
  90        0.824        0.877        -0.053       -0.015
  180       0.832        0.877        -0.045       -0.005
  270       0.840        0.878        -0.038       +0.001
  ========  ===========  ===========  ===========  ======================

  The tone side barely moves, because the tone's phase at release is the same
  in every run. With the dummy the spread stays at 0.016, so the dummy
  takes out the charge term and leaves the phase term, which is about
  +-0.8% of the RF's increment around its mean.
