Design review record
====================

This record keeps the findings of the review of the plan, of the second
review of the plan and of the reviews of the landed circuit, how each
was fixed, and the run or test that covers it. A result says which run made
it and whether it comes from the schematic, the model or an extracted
layout. "Not yet run" means exactly that. "CI run" is `signoff run` of the
revision that carries this record, on schematic transistors with the
detector pair extracted from its drawn layout.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 1
     - One npn13G2 per side has a static offset of 3.7 mV sigma (10% area draw), 16 mV 3-sigma at the input
     - breaks detector_mismatch
     - The comparator auto-zeros on both S/H outputs at rest and compares increments. detector_mismatch measures the increment's mismatch and prints static_mv beside it
     - detector_mismatch, 50 samples at tt: CI run, drawn pair extracted: 3-sigma -0.48 to +0.30 mV against 1.5 mV (mean -0.09, sigma 0.13 mV), static_mv sigma 3.6 mV; pair_mismatch on the drawn pair alone (signoff run signoff/detpair.toml): 3-sigma -0.45 to +0.24 mV against 1.5 mV; met
   * - 2
     - A slow detector holds a quarter of its value in a 5 ns burst, and the RF starts later than the tone
     - breaks model_error
     - C_H 0.5 pF and I_E 15 uA (tau under 1.1 ns at 85 C), a follower before each S/H, one common window from PA_EN + 2.5 ns
     - benches/review/window_5ns.sp at tt (schematic): a 5 ns burst holds 55% (RF) and 52% (tone) of a settled burst at the S/H, 83% and 80% at the detectors; the S/H track time constant dominates. The model bench fits this settling per side at every corner (2.5 and 4 ns windows, three carrier phases at release). model_error is missed, mostly at 10 MHz and 5% duty; see the findings of the model below and doc/failures/model_error.rst. Still open
   * - 3
     - C_SH hands back part of the previous trial at 50% duty
     - margin risk
     - The S/H returns to rest before each auto-zero, and the follower isolates C_H from C_SH
     - conversion decks (ten trials at 50% duty): codes 167 for 161 and 331 to 333 for 322.6 at every corner (signoff sim, -4 dBm), no MSB flip. The model bench fits the S/H's return to rest after a 160 mV burst: the share left at the next auto-zero is under 0.02% at 10 MHz and 50% duty at every corner (model). Fixed
   * - 4
     - The worst point is 43 mV at the base, not 50 mV
     - likely breaks model_error
     - C_S about 120 fF, budget rebuilt
     - The circuit put 30 mV, not 43 mV, on the base at -4 dBm in the high range, because the high range divided by 2.5. The shunt capacitor now halves it (38 mV). model_error is still missed; see the findings of the model below. Still open
   * - 5
     - An on-chip 50 ohm termination moves the RF level by +0.37 and -0.42 dB over corners
     - likely breaks conversion_corners
     - RFIN is high impedance, R_M = R - 25 ohm is rppd like the ladder, behind two copies of the leg switch
     - conversion_corners: CI run, drawn pair extracted: +0.22 to +0.32 dB at -4 dBm in both ranges at tt, ss_cold and ff_hot (codes 331 to 333 for 322.6 and 167 for 161), against +0.48 to +0.92 dB before; met
   * - 6
     - Output offset storage leaves latch offset over preamp gain, so 0.5 mV fails in the worst of 30
     - likely breaks comparator_offset
     - Three preamp stages (gain 31), a latch with a biased tail and 4u/0.5u regenerative pairs, auto-zero at least 10 ns
     - comparator_offset, 30 samples at tt: CI run: -0.225 to +0.225 mV, mean -0.01 mV, sigma 0.11 mV, none outside 0.5 mV; met. See doc/failures/comparator_offset.rst
   * - 7
     - A one-pulse ambiguity of the rate count near every divider boundary
     - breaks control_sar_clock_min or max
     - Ambiguous counts go to the larger divider
     - control_model (model): sar_khz_max 160.0 kHz, met; sar_khz_min 39.50 kHz, missed by 1.25% as the finding predicts, open with three windows recorded in doc/failures/sar_clock_min.rst. Still open, as analysed
   * - 8
     - PA_EN absent, stuck or slowed leaves EN on
     - breaks the sleep requirement
     - A 1 ms watchdog on CLK50K ends the conversion with ERR
     - logic bench (Icarus, RTL): PA_EN absent, stuck high and slowed after the count each end with ERR and EN low within 1 ms and one CLK50K period, and START and RST_N in the middle of a conversion restart it; failures = 0 in 563 checks. Fixed
   * - 9
     - A mid-rail transmission gate has a dead band at ss, 1.14 V and -40 C
     - likely breaks the high range at ss_cold
     - The reference switches are bootstrapped from their own leg nodes, and the RF path carries the same switch
     - benches/review/atten_switch.sp: bootstrapped switch 35 to 112 ohm against 194 ohm to 3.3 kohm for the plain gate over the corners and crossings; ladder error at code 161 +0.4 to +1.4% at tt (benches/review/atten_ladder.sp, schematic)
   * - 10
     - REFIN loading by the ladder costs about 1.5% at code 161
     - margin risk
     - Booked as its own term. The coupling is 41 pF behind 2.5 kohm of bias
     - benches/review/atten_ladder.sp (schematic): the reference node 1.9% low with one leg on, 3.1% at code 161 and 4.4% at code 511 at tt, set by the host's 10 ohm against the ladder's input resistance; booked, see doc/failures/reference_divider.rst
   * - 11
     - Droop arithmetic slip
     - arithmetic
     - Leakage under 50 pA on 1 pF
     - droop at 85 C: CI run: 0.03 to 0.35 mV over 20 us, ff_hot worst; met
   * - 12
     - Long 2.4 GHz transients put CI's time at risk
     - margin risk
     - Decks save only what they measure, the logic runs in d_cosim, the conversion runs 1 us with a 12 ps maximum step and no output pin buffers, and comparator_offset is a search of eight trials
     - CPU time of each bench and of the whole CI run in the README. CI run of this revision in a clean clone: one conversion 451 to 554 s, the agreement bench's one conversion and block decks 671 to 693 s a corner, the whole of CI 29 minutes on 8 cores and 3.13 CPU-hours (the limit is 3.5); met

Cases of the second review of the plan
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 1
     - A blanking switch at the base traps the carrier's phase on C_S, up to 27% of amplitude after a 2.5 ns window
     - breaks detection of 5 ns bursts
     - The clamp sits on the driven side of C_S, at that node's own DC level (VSS on the RF side, VCM on the tone side), so C_S keeps its rest charge. The tone is gated by the same clamp
     - benches/review/window_5ns.sp, carrier phase swept at release: spread of the RF-minus-tone difference over 8 release phases 5.9% of amplitude at tt (benches/review/window_5ns.sp), against the 1.9% ripple share of the budget. Open, it feeds model_error
   * - 2
     - The S/H followers slew at 20 mV/ns, so strong 5 ns bursts all look equal
     - breaks model_error
     - Each follower carries about 170 uA, at least 150 mV/ns into its load
     - benches/review/sh_slew.sp, driven from the detector pair at the top of the high range: CI run: 222, 259 and 207 mV/ns at tt, ss_cold and ff_hot, against 133 mV/ns at ss_cold with the old drive (own row review_follower_slew)
   * - 3
     - With TEST_DIV1 a conversion from sleep ends before the core has woken
     - wrong code with ERR low
     - CMP_EN stays low until the second CLK50K edge after EN rises, in both modes
     - tests/cases/cosim_smoke.sp (CMP_EN at the first PA_EN fall after the second edge); the conversion deck supplies two quick CLK50K edges at 2 and 6 ns and a short PA_EN pulse at 8 ns, which arms CMP_EN, so the train's first pulse from 20 ns is compared; the RTL holds it low until the second edge in both modes
   * - 4
     - With a divider above 1, an unmarked pulse starts a hold that no comparison ends
     - wrong bits
     - WIN, HOLD, STROBE and AZ act only for the pulse marked by CMP_EN
     - benches/review/phases_div4.sp: no WIN, HOLD or STROBE above 2 mV and AZ at 1.12 V or more on unmarked pulses at every corner; t_W 2.12 to 2.70 ns over the corners and crossings (own rows review_unmarked_* and review_window_delay, nominal sample)

Cases of the review of the first landed circuit
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 1
     - Auto-zero glitch at the hold edge, where AZEND can fall before HOLD rises
     - margin risk, not seen at tt
     - None needed so far. AZEND falls 10 to 20 ps ahead of HOLD, and one more buffer on HOLD (a copy in a scratch deck) lifts AZ to 0.17 to 0.19 V, so the margin is under one gate delay
     - phases_div4, figure az_glitch_v (schematic), with AZEND now falling 20 to 40 ps after HOLD (doc/failures/phases_hold_edge.rst): 7.9, 11.0 and 8.7 mV at tt, ss_cold and ff_hot, 5.8 to 13.6 mV at the crossings, 7.4 to 13.6 mV over 8 mismatch samples at ss_cold; never above 0.1 V, so no row was added. Already handled
   * - 2
     - Latch sized on the wrong pair, preamp gain a fifth of what was assumed
     - breaks comparator_offset
     - The dominant term was the switched latch tail, which kicked both latch inputs by 0.35 V and pushed the preamp's output stage out of its linear range. The tail is a biased 40 uA source, the regenerative pairs are 4u/0.5u, and a third preamp stage brings the gain to 31
     - comparator_offset, 30 samples at tt: CI run: -0.225 to +0.225 mV, mean -0.01 mV, sigma 0.11 mV, none outside 0.5 mV. Nominal +0.025 mV at tt and -0.025 mV at ff_hot (signoff sim, schematic). The +0.38 mV mean of the old run was the same kick acting on each sample's stored offset. Fixed
   * - 3
     - The clamped tone leaks into the tone detector's rest near the top of each range at ss_cold
     - conversion error of one sign
     - VCM 0.19 V and 48u clamps (about 12 ohm at tt)
     - detector_mismatch at code 511, nominal (signoff sim, schematic): rest shift static_mv -0.15 to -0.21 mV against -0.63 and -1.43 mV before, increment offset -0.04 to -0.10 mV against +0.34 to +1.38 mV. Range tops at ss_cold: -10 and 0 dBm in the low range and +6 dBm in the high range read +0.30, -0.01 and +0.01 dB, -1 dBm in the low range +0.28 dB (code 471, where the old design went to 511), +5 dBm in the high range +0.38 dB (signoff sim and the same decks by hand, one revision earlier, see the README). Fixed, see doc/failures/tone_rest_leak.rst
   * - 4
     - The sleep bench holds PA_EN low, while in use the PA keeps pulsing
     - stretch row at risk
     - PA_EN is gated with EN at the pin (an AND2 in place of the pin buffer), so the pulses stop there while the IP sleeps. It delays a rising PA_EN by 30 ps more than the buffer
     - sleep, PA_EN at 10 MHz through 50 ohm with REFIN running, averaged over ten whole periods, the host's IREF not counted: 1.54 uA at ff_hot before the gate (signoff sim); CI run with the gate: 0.17, 0.02 and 0.82 uA at tt, ss_cold and ff_hot, all at 85 C. Fixed
   * - 5
     - The follower slew bench drove every corner from the fast corner's level
     - wrong row at ss_cold
     - sh_slew drives both S/Hs from the detector pair, bias, attenuator and range nets at +6 dBm in the high range, at each corner's own levels. The follower is unchanged
     - review_follower_slew: CI run: 222, 259 and 207 mV/ns at tt, ss_cold and ff_hot, against 133 mV/ns at ss_cold with the old drive. Fixed at the corners; at the crossing ff_hot_wcs 129 mV/ns, listed below
   * - 6
     - Absolute VCM at ss_cold costs the bootstrapped switches their overdrive
     - breaks the high range at ss_cold
     - VCM is 60 uA into 3.2 kohm (0.19 V at tt), and the RF path carries two copies of the leg switch, so both paths lose the same on-resistance
     - benches/review/atten_ladder.sp (signoff sim at tt and ss_cold, schematic, this revision): tone error at code 161 -2.75% at tt and -3.23% at ss_cold, at code 511 -3.46% and -3.93%, against -4.5/-6.6% and -5.5/-7.2% before. The ladder's own error at codes 161 to 511 is -0.35 to +1.43%, and the REFIN loss 2.9 to 4.4%, so most of what remains is REFIN loading. conversion at ss_cold: CI run: +0.28 dB (low range) and +0.32 dB (high range) at -4 dBm, against +0.73 and +0.92 dB before. Fixed
   * - 7
     - A wrong figure in a comment: the RF coupling's loss booked at 0.02%
     - documentation
     - The comment now gives only the coupling's 13 ohm in series. Its loss with the bias resistor and the next load (about 0.7% in the low range and 1.4% in the high range) is inside atten_ladder's relative figure and is booked there
     - Read in spice/atten.spice. Fixed
   * - 8
     - The window delay in a mismatch run
     - minor
     - The ramp's sense stage is now our own inverter, whose threshold follows VDD less the PMOS threshold, so the ramp ends earlier where its current and the gates are slow, and the ramp capacitor is 88 fF (doc/failures/window_delay_spread.rst)
     - phases_div4, 8 mismatch samples at ss_cold (signoff sim, schematic): t_W 2.608 to 2.741 ns, sigma 41 ps (own row review_window_delay_mismatch); 2.118 ns at ff_hot_low. Fixed

Findings of the model, the control and the flow
-----------------------------------------------

These came up while the behavioural model, the complete control and its
flow were built. "Model" figures come from the model bench, fitted to block
simulations of schematic transistors with the drawn pair extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - M1
     - The high range divided the base signal by 2.5, not 2, at 2.4 GHz (``|T_rf|`` 0.747 low, 0.297 high at tt), because the RF path's source impedance sets the ratio as much as C_S does. -4 dBm in the high range put 30 mV on the base
     - margin loss on model_error
     - C_P from 149 fF to 101 fF (8.15u square), sized with the model's AC deck so the ratio is 2.00 at tt
     - model bench (the attenuator's AC run, every corner); CI run: base_swing 114 to 129 mV and base_headroom -0.004 to +0.032 V, conversion rows and model_agreement (0 LSB at every corner) met
   * - M2
     - The random terms against 30 to 39 mV at the base. With the pair's 1.5 mV and the comparator's 0.5 mV at the specification's bounds and the noise at 3 sigma (0.5 to 1.0 mV at the S/H outputs, an estimate from .noise), the detection error reached 1.1 to 1.5 dB at the bottom of the high range, worst at 10 MHz and 5% duty where the 2.6 ns window halves the slope
     - breaks model_error
     - Three attempts (C_P resized, C_S doubled, base bias resistors four times larger). The first is taken into the design; none meets the row
     - model bench, CI run: +0.86 dB (tt), +1.30 dB (ss_cold), -1.05 dB (ff_hot); without the random terms +0.34 to +0.56 dB (model_systematic, met); doc/failures/model_error.rst. Open, pending with its best figure
   * - M3
     - CMP led the READY edge at the control by 0.15 ns at the fast Liberty corner and 0.34 ns at the slow one, less than the routed control's own CMP path needs (the flow's slack was -0.06 and -0.16 ns)
     - breaks flow_slack_slow and flow_slack_fast, and a real decision could be lost
     - A second delay gate on READY in the top level (0.40 and 0.91 ns of lead)
     - flow bench, CI run: slack 0.296 ns slow and 0.123 ns fast; met
   * - M4
     - CMP_EN changes on the falling edge of PA_EN on which the phases block's hold flip-flop samples it
     - a marked pulse could go uncompared
     - The SDC gives CMP_EN a minimum output delay of -0.5 ns, and the flow meets it with a delay cell
     - flow bench: hold slack met at both corners. No transistor bench runs the routed control, so this is held by the SDC alone
   * - M5
     - The kit's DRC deck checks chip-level density on a 162 um block that has no Activ or GatPoly fill (15 items)
     - no effect on the block, fails flow_violations
     - The flow's DRC runs the kit's deck without its global density rules, which the chip's own fill meets; doc/flow.rst says so
     - flow bench: 0 violations with the density rules off. Listed
   * - M6
     - A rate just above 158 kHz can count 80 pulses and run the SAR at 39.5 kHz
     - breaks control_sar_clock_min
     - None within the specified dividers (finding 7)
     - control_model and doc/failures/sar_clock_min.rst. Open, pending with its best figure

Cases of the review of the model, the control and the drawn pair
----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R3-1
     - The S/H is too slow for a short window: at ss_cold, 80 mV bursts in a 2.5 ns window reach 90% at the emitter but 29% at the S/H output, because the transmission gate at the PMOS follower's 0.75 V has almost no overdrive
     - breaks model_error (the slope in the window halves)
     - None landed. A wider PMOS switch with its well on the follower, an NMOS follower with an NMOS switch into 0.5 pF, and the same into 1 pF were tried (doc/failures/sh_settle.rst): the first settles no better, the second broke droop at 85 C (8.1 mV at ff_hot), the third missed review_follower_slew (82 to 115 mV/ns) and settled to 0.95 of the detector's own share at best
     - sh_settle, own row review_sh_settle (signoff sim, drawn pair extracted): settle_min 0.36 (ss_cold) to 0.57 (ff_hot); the detector output alone reaches only 0.87 to 0.89 on the RF side with the present range net. Open, pending
   * - R3-2
     - The base gets 0.75 of the detector input, and the high range's ratio spreads from 0.470 to 0.521 over the corners
     - margin loss on model_error
     - C_S 300 fF, C_P 250 fF with R_P 400 ohm of rppd in series with the shunt switch. The clamps stay at 48u (tone_rest_leak). A gain of 0.9 needs about 250 ohm of source, which the REFIN loading rules out (doc/failures/base_signal.rst)
     - base_gain (AC, signoff sim): review_base_range 0.501 to 0.505, met; review_base_gain 0.763 to 0.779, open, pending; headroom: base_swing 126.7 to 130.5 mV and base_headroom -0.007 to +0.030 V; wake 1.16 to 1.60 us; detector_mismatch met (CI run)
   * - R3-3
     - REFIN loading: REFC 1.7 to 4.7% low over the codes, so the conversion read +0.22 to +0.32 dB
     - margin loss on every conversion row
     - XRSH, 1.3 kohm of rppd from RFC to VCM, takes the middle of REFC's loss from the RF side through the board's 25 ohm. REFC itself is unchanged: within 1% needs a ladder R near 1.8 kohm
     - conversion_corners, CI run: +0.01 to +0.21 dB at every corner (+0.22 to +0.32 dB before); base_gain: review_base_match -2.2 to +2.2% and review_reference_loading 4.7%, open, pending
   * - R3-4
     - The model took the pair's mismatch and the comparator's residual at the specification's bounds
     - pessimistic model_error
     - The model bench runs the detector_mismatch deck at its own corner with six seeds and takes 3 sigma at the upper end of its 95% interval. The comparator stays at its bound, because a sample costs 45 CPU-s (doc/model.rst)
     - model bench, CI run: the pair's term is 0.24 to 0.26 mV at the input, against 1.5 mV before
   * - R3-5
     - Noise left out: the clamp kT/C frozen at the end of auto-zero, the source, R_M and ladder noise while the window is open, and carrier noise mixed down in the detector
     - optimistic model_error
     - All three are in the model's noise term (doc/model.rst). benches/review/noise_5ns.sp holds 52 bursts of 5 ns at ss_cold with seeded trrandom sources at the RF and host resistances, the base resistors and the S/H inputs, against a run without them
     - model bench, CI run: the noise is the largest random term at every corner (2.3 to 2.9 mV at the base, 3 sigma). The review bench stopped with "timestep too small" at ss_cold, with and without its noise sources, so its figure is not recorded (doc/model.rst). Open
   * - R3-6
     - The model missed the transistors by 4 to 6 LSB with 5 ns bursts, where model_error is decided
     - breaks model_agreement at its new point
     - None kept. Two mended fits were tried (doc/failures/model_error.rst): the detector characterised in each range, and the short windows characterised at 40 mV instead of 80 mV. Both agreed worse at ss_cold
     - agreement bench at 5 ns bursts, CI run: model 162 against transistors 169 (tt), 167 against 164 (ss_cold), 159 against 165 (ff_hot). Open, pending
   * - R3-7
     - The hold flip-flop had no reset, so the benches started it with `.ic`
     - hides a start-up fault
     - EN and an idle clear (PA_EN low for 26 to 40 ns) clear the flip-flop (doc/failures/hold_flop_reset.rst). phases_div4, comparator_offset and the model's phases deck run without `.ic`. At ss_cold the whole circuit's operating point is still not found without it (Newton, gmin and source stepping fail; a node set does not help), so the conversion deck keeps the `.ic` as a start only: the state it sets is the one that the clear gives
     - phases_div4 at every corner and crossing, comparator_offset at tt, the conversion at tt without `.ic` (code 163, signoff sim); the conversion at every corner with it (CI run, codes 163 to 165 and 323 to 327 at -4 dBm). Partly open

Cases of the fourth review: the detection error at 5 ns bursts
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R4-1
     - The agreement bench ended the RF's flat top 1 ns before PA_EN fell, so the hold came on a falling RF and the transistors read 2 to 5 codes low
     - hides the transistors' own error at 5 ns bursts
     - The RF's flat top is 4 ns against PA_EN's 4.9 ns, 0.9 ns shorter as in the 50 ns setting, so the RF stays up until after the hold. The bench prints the transistors' own error, and the own row review_burst_error holds it within 0.3 dB. The bench leaves out the model's noise runs, which no code uses
     - agreement bench, CI run: transistors +0.52 dB (tt, code 171 for 161.4), +0.42 dB (ss_cold, 169) and +0.32 dB (ff_hot, 167), so review_burst_error is open, pending. The model's codes are 161, 169 and 159, so model_agreement reads -10, 0 and -8 LSB, open, pending
   * - R4-2
     - With 5 ns bursts the transistors read +0.32 to +0.52 dB, because the S/H holds only 0.36 to 0.57 of its increment after a 2.5 ns window and the RF and tone paths settle apart
     - the largest systematic term of model_error
     - Not landed. The RF and tone paths differ because the 48u blanking clamps put their channel charge on the driven nodes at release, and the RF side sheds it into 5.1 pF against the tone side's 41 pF (doc/failures/settle_match.rst). A 16u dummy on a BLANKB port mends sh_settle's difference but made the whole IP read +0.92 dB at 5 ns bursts at tt and cost 10% of the base gain. Six S/H designs were tried (doc/failures/sh_settle.rst). The best, a PMOS follower driving an NMOS follower back to the detector level, a 4u NMOS switch into 0.25 pF and a PMOS output follower, settles to 0.81 to 0.84 and meets comparator_offset, droop, slew, wake and sleep, and reads -0.06, +0.47 and +0.32 dB at 5 ns bursts (tt, ss_cold, ff_hot). It is not landed, because the model's settling fit then misses model_systematic at ff_hot (-1.01 dB), so the model must first be characterised on it
     - sh_settle, CI run: review_sh_settle 0.488, 0.358 and 0.570 (tt, ss_cold, ff_hot), review_settle_match -0.043, -0.027 and -0.052. Open, pending
   * - R4-3
     - The comparator's output clamps opened 0.20 to 0.28 ns after its input clamps, against a preamp output pole of about 2.8 ns, so the input clamps' injection and kT/C reached the latch at full gain
     - a comparator residual that the auto-zero does not remove
     - AZ now ends at the rising edge of PA_EN, and the phases block makes AZLATE from the window ramp, one buffer delay before WIN, so the delay follows t_W. The offset capacitors are 74 fF and the preamp's stages take 330 uA on lower loads (doc/failures/comparator_storage.rst)
     - comparator_storage, CI run: review_storage_delay 3.06 (tt), 3.14 (ss_cold) and 3.30 (ff_hot), met, review_storage_window 0.079, 0.116 and 0.057 ns, met; comparator_offset -0.225 to +0.325 mV over 30 samples at tt, met; review_comparator_residual -0.46 to +0.43 mV at 3 sigma, open, pending. The preamp's gain from the S/H outputs is 29.7 at tt, against 37.4 for the previous preamp in the same bench, so the latch's own offset weighs more, and the common step moves the stored output offset (doc/failures/comparator_storage.rst)
   * - R4-4
     - model/characterise.py ran each deck under a 1200 s wall-clock limit, which timed out on a busy machine
     - a run that fails for no design fault
     - The limit is gone. signoff's `minutes` bounds each bench
     - model, model_sys and agreement in the CI run
   * - R4-5
     - The noise of one comparison has no simulation behind it
     - model_error rests on an estimate
     - Not taken up here. The noise review bench still does not finish
     - Open

Findings on the datasheet
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - D1
     - Pin table gave RFIN and REFIN amplitudes at the pins, not the source EMFs the code assumes
     - a board built to it reads high
     - Source EMFs behind 25 and 10 ohm, with the pins lower
     - text only

Crossings
---------

Each block's shortest bench was run once, outside CI, at the crossings that
the specification's ranges allow, with `signoff sim
crossings/weydet_crossings.toml BENCH --corner NAME` (schematic, detector
pair extracted). ss_cold is itself the slow and cold crossing and runs in CI.
The three others are ff_hot_low (ff, 85 C, 1.14 V, bcs passives and HBT),
ss_cold_bcs (ss, -40 C, 1.14 V, bcs) and ff_hot_wcs (ff, 85 C, 1.26 V, wcs).
The conversion and comparator_offset were not run at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 18 24

   * - Bench, figure
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
     - Rows
   * - detector_mismatch, nominal offset and static_mv
     - -0.059 and -0.177 mV
     - -0.083 and -0.200 mV
     - -0.149 and -0.129 mV
     - the row is a 3-sigma over 50 samples at tt, not judged here
   * - wake, settle_us
     - 1.161
     - 1.139
     - 1.621
     - wake holds (2 us)
   * - headroom, vbc_v low and high range
     - 0.030 and 0.006 V
     - 0.030 and 0.006 V
     - 0.011 and -0.029 V
     - base_headroom holds (0.15 V)
   * - headroom, base_mv low and high range
     - 123.4 and 103.3
     - 123.2 and 103.1
     - 121.4 and 89.9
     - base_swing holds (160 mV)
   * - phases_div4, t_w_ns
     - 2.050
     - 2.502
     - 2.599
     - review_window_delay holds (2.0 to 3.0 ns)
   * - phases_div4, unmarked WIN, HOLD, STROBE and AZ
     - at most 2 mV, AZ at least 1.119 V
     - same
     - same, AZ at least 1.237 V
     - review_unmarked_* hold
   * - atten_switch, bootstrapped and plain gate, worst
     - 52 and 404 ohm
     - 112 and 3278 ohm
     - 35 and 194 ohm
     - no row
   * - sh_slew, slew_mv_ns
     - 209
     - 370
     - 129
     - review_follower_slew misses at ff_hot_wcs
   * - droop, droop_mv
     - 0.783
     - 0.011
     - 0.839
     - droop holds (1 mV)

At ss_cold_bcs the phases bench first found no operating point, because the
loop through the hold flip-flop, the strobe, READY and the flip-flop's clear
fell into its balanced point. phases_div4, comparator_offset and conversion
started that flip-flop cleared with `.ic` until the flip-flop got its own
clear from EN and from PA_EN being low for about 30 ns
(doc/failures/hold_flop_reset.rst). No bench uses `.ic` on it any more.

The follower slew at ff_hot_wcs is listed, not mended. The detector's step
there is only 40 mV in the 5 ns burst, and the follower reaches 0.62 to 0.68
of the detector's own slope at all three crossings, so the figure follows the
input step rather than a slew limit of the follower. The row's 150 mV/ns is
our own and stays as it is.
