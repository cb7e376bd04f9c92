Design review record
====================

This table keeps the findings of the review of the plan and of the second
review of the plan, how each was fixed, and the run or test that covers it.
A result says which run made it and whether it comes from the schematic, the
model or an extracted layout. "Not yet run" means exactly that.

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
     - detector_mismatch, 50 samples at tt (schematic): 3-sigma 0.02 to 0.86 mV against 1.5 mV (mean 0.44, sigma 0.14), static_mv sigma 3.9 mV; met
   * - 2
     - A slow detector holds a quarter of its value in a 5 ns burst, and the RF starts later than the tone
     - breaks model_error
     - C_H 0.5 pF and I_E 15 uA (tau under 1.1 ns at 85 C), a follower before each S/H, one common window from PA_EN + 2.5 ns
     - benches/review/window_5ns.sp at tt (schematic): a 5 ns burst holds 55% (RF) and 52% (tone) of a settled burst at the S/H, 83% and 80% at the detectors; the S/H track time constant dominates. Open, it feeds model_error, which is not built
   * - 3
     - C_SH hands back part of the previous trial at 50% duty
     - margin risk
     - The S/H returns to rest before each auto-zero, and the follower isolates C_H from C_SH
     - conversion decks (ten trials at 50% duty): codes 171 to 173 for 161 and 341 to 343 for 323 at tt and ff_hot, no MSB flip. The 6% excess matches the tone's shortfall, so carry-over is not separated from it yet
   * - 4
     - The worst point is 43 mV at the base, not 50 mV
     - likely breaks model_error
     - C_S about 120 fF, budget rebuilt
     - model_error: not yet run (the model is not built)
   * - 5
     - An on-chip 50 ohm termination moves the RF level by +0.37 and -0.42 dB over corners
     - likely breaks conversion_corners
     - RFIN is high impedance, R_M = R' - 25 ohm is rppd like the ladder
     - conversion_corners at ss_cold and ff_hot: +0.48 to +0.52 dB at ff_hot, +0.53 to +0.62 dB at tt, +0.73 and +0.92 dB at ss_cold (low and high range); missed at ss_cold, open
   * - 6
     - Output offset storage leaves latch offset over preamp gain, so 0.5 mV fails in the worst of 30
     - likely breaks comparator_offset
     - Two preamp stages, gain 16 or more at ff_hot, auto-zero at least 10 ns
     - comparator_offset, 30 samples at tt (schematic): -1.05 to +1.75 mV, mean +0.38, sigma 0.65 mV. Missed, open
   * - 7
     - A one-pulse ambiguity of the rate count near every divider boundary
     - breaks control_sar_clock_min or max
     - Ambiguous counts go to the larger divider
     - control_model: not yet run (the rate count and the model are not built)
   * - 8
     - PA_EN absent, stuck or slowed leaves EN on
     - breaks the sleep requirement
     - A 1 ms watchdog on CLK50K ends the conversion with ERR
     - logic bench: not yet run (the watchdog is in the RTL, its bench is not built)
   * - 9
     - A mid-rail transmission gate has a dead band at ss, 1.14 V and -40 C
     - likely breaks the high range at ss_cold
     - The plan's NMOS-dominant switches were not enough (see below). The reference switches are bootstrapped from their own leg nodes
     - benches/review/atten_ladder.sp: bootstrapped switch 35 to 112 ohm at ss_cold against 3.3 kohm for the plain gate (benches/review/atten_switch.sp); ladder error at code 161 -1.0% at tt and -3.4% at ss_cold (atten_ladder)
   * - 10
     - REFIN loading by the ladder costs about 1.5% at code 161
     - margin risk
     - Booked as its own term. The coupling cap is 41 pF, against 0.6 pF of switch junctions on REFC
     - benches/review/atten_ladder.sp: REFIN loss 1.3 to 1.5% at code 0 and 3.3 to 3.6% at code 161 (ss_cold, tt), more than the 1.5% booked (atten_ladder); open, see doc/failures/reference_divider.rst
   * - 11
     - Droop arithmetic slip
     - arithmetic
     - Leakage under 50 pA on 1 pF
     - droop at 85 C: 0.03 to 0.27 mV over 20 us at 85 C, ff_hot worst; met
   * - 12
     - Long 2.4 GHz transients put CI's time at risk
     - margin risk
     - Decks save only what they measure, the logic runs in d_cosim
     - CPU time of each bench in the README: one conversion takes 1250 to 1320 s; the whole of CI 39 minutes on 8 cores (README)

Cases of the second review
--------------------------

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
     - benches/review/sh_slew.sp at ff_hot: 222 mV/ns at tt, 324 mV/ns at ff_hot, 133 mV/ns at ss_cold (own row review_follower_slew, missed at ss_cold, open)
   * - 3
     - With TEST_DIV1 a conversion from sleep ends before the core has woken
     - wrong code with ERR low
     - CMP_EN stays low until the second CLK50K edge after EN rises, in both modes
     - tests/cases/cosim_smoke.sp (CMP_EN at the first PA_EN fall after the second edge); the conversion deck supplies two quick edges: CMP_EN rises at 50.3 ns, the first PA_EN fall after the CLK50K edges at 5 and 15 ns; the RTL holds it low until the second edge in both modes
   * - 4
     - With a divider above 1, an unmarked pulse starts a hold that no comparison ends
     - wrong bits
     - WIN, HOLD, STROBE and AZ act only for the pulse marked by CMP_EN
     - benches/review/phases_div4.sp: no WIN, HOLD or STROBE above 2 mV and AZ at 1.12 V or more on unmarked pulses at every corner; t_W 2.15 to 2.96 ns (own rows review_unmarked_* and review_window_delay)
