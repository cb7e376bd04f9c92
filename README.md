# weydet

weydet is a pulsed-RF peak power detector for the PA of a 2.4 GHz microcontroller on IHP SG13G2.
It reads the peak power of the chip's own PA from a coupled sample and returns a 9-bit code,
accurate to 0.8 dB, within 1 ms. A successive-approximation loop matches a calibration tone at
the carrier frequency, set by the code and gated by the same PA-enable pulse, against the RF in
two matched npn13G2 peak detectors. Both detectors look through one common window in each burst,
both are held at the falling edge of PA_EN, and an auto-zeroed comparator decides which increment
over rest is larger. Because both sides see the same frequency, waveform and timing, the
detectors only have to be monotonic and matched.

```
 RFIN ─[AC, R_M]──[range net]──┐                ┌─ OUTRF ─[follower, S/H]─┐
                               ├─ detector pair ┤                         ├─[comparator]── CMP, READY
 REFIN ─[AC]─[9-bit R-2R]─[range net]──┘        └─ OUTTN ─[follower, S/H]─┘        │
              ▲ B[8:0]                  ▲ window clamps (open from PA_EN + 2.5 ns)  │
              └──────── control: rate count, divider, SAR, EOC, watchdog ◄──────────┘
 IREF ─[cascoded bias mirror, EN]─► emitter sinks, followers, preamp, base bias, VCM
```

The code reads as peak power at the 50-ohm port:
P = 20 log10((CODE + 0.5) / 512 x V_FS / 160 mV) dBm, with V_FS = 160 mV in the low range
(HI = 0, -10 to 0 dBm) and 320 mV in the high range (HI = 1, -4 to +6 dBm).

## Results

Every figure below comes from the CI run of revision f5c9a3c (`signoff run signoff/weydet.toml`
and `signoff run signoff/detpair.toml`, from their spec/table.md), whose circuits, benches and
configuration this revision keeps. Transistor rows run
schematic transistors with the detector pair extracted from its drawn layout; the conversion
rows run the whole circuit, every analog block as transistors and the control in d_cosim.
Model rows come from the behavioural model, whose parameters the model and agreement benches
fit to block simulations at the same corner. The datasheet, doc/datasheet.rst, holds the same
figures with the IP's ports, timing and curves.

| Row | Limit | Result | Where | Source | Status |
|---|---|---|---|---|---|
| conversion_corners | within 0.8 dB | +0.01 to +0.21 dB | tt, ss_cold, ff_hot; -4 dBm, both ranges | transistors | met |
| conversion_low_tt | within 0.8 dB | -0.01 dB (0 dBm) and +0.09 dB (-10 dBm) | tt, low range | transistors | met |
| conversion_high_tt | within 0.8 dB | +0.01 dB (code 511 for 510.3) | tt, +6 dBm, high range | transistors | met |
| power | at most 1.6 mW | 1.36 mW | tt, +6 dBm, high range | transistors | met |
| detector_mismatch | 3-sigma within 1.5 mV | -0.08 to +0.27 mV | tt, 50 samples | transistors, drawn pair | met |
| comparator_offset | within 0.5 mV, every sample | -0.225 to +0.325 mV | tt, 30 samples | schematic | met |
| wake | at most 2 us | 1.16 to 1.60 us | ss_cold worst | transistors | met |
| droop | within 1 mV | 0.05 to 0.37 mV | ff_hot worst, 85 C | transistors | met |
| base_headroom | at most 0.15 V | -0.011 to +0.028 V | 1.14 V, -40 C | transistors | met |
| base_swing | at most 160 mV | 125 to 128 mV | 1.14 V, -40 C | transistors | met |
| model_error | within 0.8 dB | -1.05 dB (tt), +1.30 dB (ss_cold), -1.36 dB (ff_hot) | bottom of a range, 10 MHz and 5% duty | model | missed, pending |
| model_agreement | within 3 LSB | -10 LSB (tt, 161 against 171), 0 (ss_cold, 169 against 169), -8 (ff_hot, 159 against 167) | -4 dBm, high range, 5 ns bursts, RF kept up until the hold | model and transistors | missed, pending |
| control_sar_clock_min | at least 40 kHz | 39.50 kHz | just above 158 kHz | control model | missed, pending (out of reach; see below) |
| control_sar_clock_max | at most 160 kHz | 160.0 kHz | every boundary | control model | met |
| control_eoc_clocks | exactly 10 | 10 | | control model | met |
| control_first_reading | at most 1 ms | 0.83 ms | 50 kHz | control model | met |
| logic_bench | no failure | 0 failures in 563 checks (41 cases) | | RTL in Icarus | met |
| logic_reset | no unknown output | 0 | | RTL in Icarus | met |
| flow_violations | none | 0 | | routed control | met |
| flow_slack_slow, flow_slack_fast | at least 0 | 0.296 ns, 0.123 ns (both hold) | 5% derate | routed control | met |
| model_error_stretch (stretch) | within 0.5 dB | as model_error | | model | missed |
| sleep_current (stretch) | at most 1 uA | 0.02 to 0.85 uA, with PA_EN pulsing at 10 MHz and REFIN running | 85 C, ff_hot worst | transistors | met |
| pair_mismatch (detpair.toml) | 3-sigma within 1.5 mV | -0.45 to +0.24 mV | tt, 50 samples, the drawn pair alone | extracted | met |
| drc, lvs (detpair.toml) | no error, a match | no error, a match | the drawn pair | layout | met |
| model_systematic (own) | within 0.8 dB | -0.57 to +0.55 dB | ff_hot and ss_cold | model, no random terms (model_sys bench) | met |
| review_follower_slew (own) | at least 150 mV/ns | 296 to 421 mV/ns | ff_hot worst | transistors | met |
| review_window_delay (own) | 2.0 to 3.0 ns | 2.23 to 2.70 ns | ss_cold worst | transistors | met |
| review_window_delay_mismatch (own) | 2.0 to 3.0 ns, every sample | 2.676 to 2.746 ns | ss_cold, 6 samples | transistors | met |
| review_unmarked_* (own) | WIN, HOLD, STROBE at most 0.1 V, AZ at least 1 V | at most 2.3 mV, AZ at least 1.12 V | every corner | transistors | met |
| review_sh_settle (own) | at least 0.9 | 0.36 (ss_cold) to 0.57 (ff_hot) | 80 mV bursts, 2.5 ns window | transistors | missed, pending |
| review_base_gain (own) | at least 0.9 | 0.763 to 0.779 | low range | transistors, AC | missed, pending |
| review_base_range (own) | 0.485 to 0.515 | 0.501 to 0.505 | high over low | transistors, AC | met |
| review_base_match (own) | within 1% | -2.2 to +2.2% | codes 161 to 511, both ranges | transistors, AC | missed, pending |
| review_reference_loading (own) | within 1% | 4.2 to 4.7% (1.7% with one leg on) | worst code | transistors, AC | missed, pending |
| review_burst_error (own) | within 0.3 dB | +0.52 dB (tt), +0.42 dB (ss_cold), +0.32 dB (ff_hot) | -4 dBm, high range, 5 ns bursts, RF kept up until the hold | transistors (agreement bench) | missed, pending |
| review_settle_match (own) | within 0.02 | -0.043 (tt), -0.027 (ss_cold), -0.052 (ff_hot) | RF side's share minus the tone side's, sh_settle | transistors | missed, pending |
| review_comparator_residual (own) | 3-sigma within 0.25 mV | -0.46 to +0.43 mV | tt, 30 samples | schematic | missed, pending |
| review_storage_delay (own) | at least 3 | 3.06 (tt) to 3.30 (ff_hot) | output clamps' delay over the preamp's 63% step time | schematic | met |
| review_storage_window (own) | at least 0 ns | 0.057 (ff_hot) to 0.116 ns (ss_cold) | WIN's rise after AZLATE's fall | schematic | met |

Eleven rows stay open in `signoff/pending` with their best figures and recorded attempts.
The largest open item is the front end at 5 ns bursts. With the RF kept up until the hold,
the transistors read +0.52 dB at tt, +0.42 dB at ss_cold and +0.32 dB at ff_hot at -4 dBm in the high range (review_burst_error, within
0.3 dB). The S/H holds only 0.36 to 0.57 of its increment after a 2.5 ns window, so the held
value weights the detectors' first nanosecond after release, where the RF and tone start
apart. The two paths differ because the blanking clamps put their channel charge on the
driven nodes at release and the RF side sheds it into a much smaller capacitance than the
tone side (doc/failures/settle_match.rst). Six S/H designs were tried
(doc/failures/sh_settle.rst). The best settles to 0.81 to 0.84 and keeps every transistor
row, but it is not landed yet, because the behavioural model's settling fit then misses
model_systematic. model_error and model_agreement stay open for the same reason, and
because the model does not yet carry the transistors' error at 5 ns bursts
(doc/failures/model_error.rst). The comparator's residual over its 30 samples is
-0.46 to +0.43 mV at 3 sigma, against 0.25 mV (doc/failures/comparator_storage.rst). The base
gain, the tone against the RF and the reference node's loading conflict in a passive R-2R
with the host's 10 ohm (doc/failures/base_signal.rst). control_sar_clock_min is out of
reach as the design review foresaw, with its analysis and the control model's output for
each of the three count windows (doc/failures/sar_clock_min.rst).

The comparator's output clamps now open from the window ramp, about 2 ns after its input
clamps, which open at the rising edge of PA_EN. That is 3.06 to 3.30 time constants of the faster
preamp, before the window opens at every corner, so the offset capacitors store the input
clamps' release (review_storage_delay and review_storage_window).

The conversion now reads within +0.21 dB at -4 dBm at every corner (+0.32 dB before). An
rppd shunt on the RF path takes the middle of the reference node's code-dependent loss from
the RF side (doc/failures/base_signal.rst). All four planted faults are caught: a hold switch
ten times too wide fails droop, R_M drawn as a 2R leg fails model_systematic, the rate count's
first limit one pulse high fails the logic bench, and a missing via under the lower row of hold
capacitors fails the pair's LVS.

The drawn detector pair is in doc/detpair_layout.rst.

![detector pair](doc/detpair_layout.png)

## Setting up and running

The tools come with the machine image: ngspice 45 with XSPICE and the Icarus co-simulation
loader, Icarus Verilog, Yosys, KLayout, Magic, Netgen, OpenROAD with its stock flow under
`$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`. `make deps` installs the
Python packages that the scripts and tests import (numpy, scipy, pytest, and matplotlib for the
datasheet's curves), and every target below runs it first.

`make build` builds the control's co-simulation and synthesis check and draws the detector pair
(build/layout/detpair.gds).

| Command | What it runs |
|---|---|
| `make conversion` | one conversion at typical (high range, -4 dBm), whole circuit with the control in d_cosim; a line for each SAR clock |
| `make model` | the model bench at typical: block simulations, fit and sweep |
| `make agreement` | the agreement bench at typical: the model's code against a transistor conversion |
| `make control_model`, `make logic` | the control's model, and its Icarus bench with the reset test |
| `make flow` | the control through the stock OpenROAD flow into build/flow, with DRC and STA |
| `make datasheet` | the datasheet's curves and characteristics table from build/signoff |
| `make test` | the pytest tests |

The whole sign-off, as CI runs it, is `bash .ci/run`.

`signoff` is a tool the project needs: it runs our benches over the corners and mismatch samples,
checks the drawn pair's DRC, LVS and extraction, and holds each figure to the specification's
locked rows in `signoff/weydet.limits.toml` and `signoff/detpair.limits.toml`. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the list in `signoff/pending`, which CI prints.

## Benches

The transistor benches are plain ngspice decks in benches/, run by signoff at every corner that
their row names. The model, agreement, control_model, logic and flow benches are commands in
tools/ and benches/logic/. The CPU of one run is ngspice's own elapsed time, or a command's
wall time, in the CI run of this revision where the run kept its log. The other decks keep no
log, so their figures are marked: "prev." is the previous revision's CI run, with the same deck
unless a note says otherwise, and "sim" a `signoff sim` run of this deck.

| Bench | What it runs | Figures | CPU of one run | Runs in CI |
|---|---|---|---|---|
| conversion | the whole IP, ten SAR clocks at 10 MHz and 50% duty, 1 us of 2.4 GHz | err_db, p_mw, code | 488 to 547 s | 9 |
| agreement | the model's block decks without noise runs, then the conversion at -4 dBm in the high range with 5 ns bursts, the RF kept up until the hold | code_diff_lsb, transistor_err_db | 458 to 464 s for its conversion | 3 |
| model | attenuator AC at 182 codes, detector pair with range nets and S/Hs in seven bursts, phases, droop, four .noise runs, six mismatch runs of the detector_mismatch deck; fit and sweep | err_db, sys_db and the worst case's budget | about 3.5 min (sim) | 3 |
| model_sys | the model's block decks without noise and mismatch runs; fit and sweep without random terms | sys_db | about 80 s (sim) | 3, and 3 more for the fault |
| detector_mismatch | bias, attenuator, range nets, drawn pair, S/H loads | offset_mv, static_mv | about 13 s (sim, 8 ps step); 21 to 29 s (prev., 5 ps step) | 50 |
| comparator_offset | bias, two S/H, comparator network, preamp, latch, phases; eight trials of a search | offset_mv | 37 to 52 s (prev.) | 30 |
| wake | bias, attenuator, range nets, drawn pair, S/H loads, from sleep | settle_us | 3 s (prev.) | 3 |
| droop | two S/H with the comparator as load, 20 us of hold | droop_mv | 2 s (prev.) | 3, and 3 more for the fault |
| headroom | bias, attenuator, range nets, drawn pair at the top of each range | vbc_v, base_mv | 13 to 14 s (prev.) | 6 |
| sleep | the whole IP held in reset, PA_EN pulsing, REFIN running | i_ua | 385 to 400 s | 3 |
| sh_slew | S/H pair driven from the drawn pair at +6 dBm | slew_mv_ns | about 100 s (sim, 8 ps step) | 3 |
| phases_div4 | phases with CMP_EN marking every fourth pulse | t_w_ns, unmarked-pulse levels, az_glitch_v | 36 to 38 s (prev.) | 3, and 6 mismatch samples at ss_cold |
| sh_settle | bias, attenuator, range nets, drawn pair, both S/Hs with the comparator network, 5 ns and 20 ns bursts | settle_min, settle_diff and each side's shares | 18 to 22 s (sim) | 3 |
| comparator_storage | S/H pair, comparator network, preamp, latch and phases at rest over one marked pulse, and a replica network that takes a held step 0.1 ns after its input clamps open | tau_ratio, margin_ns, unstored_pct, preamp_gain | not logged | 3 |
| base_gain | AC at 2.4 GHz of the front end at 10 codes in both ranges | gain_low, range_ratio, match_pct, refc_loss_pct | about 9 s (sim) | 3 |
| control_model | the control's model over 232 rates, 3 duty cycles and 27 phases | sar_khz_min, sar_khz_max, eoc_clocks, first_ms | under 1 s | 1 |
| logic | the control's RTL in Icarus, 41 cases and a reset test | failures, reset_unknowns | under 1 s | 1, and 1 more for the fault |
| flow | the control through the stock OpenROAD flow, KLayout DRC, OpenSTA at the slow and fast corners | violations, slack_slow_ns, slack_fast_ns | 107 s (wall, two threads) | 1 |
| pair_mismatch (detpair.toml) | the drawn pair alone, with bias and S/H loads | offset_mv | 7 to 14 s (prev.) | 50 |

The whole `bash .ci/run` in a clean clone with an empty HOME, on revision 8c2ed59 with the
machine otherwise idle, took 28.7 minutes of wall time on 8 cores and 210 CPU-minutes (3.50
CPU-hours, user and system, from the shell's `times`; 4.0 CPU-hours before). That is at the
3.5 CPU-hours that a 2-core machine can take within CI's time, with no margin, and short of
3.0. Every figure in values.csv was identical to the run of f5c9a3c. Of the benches' runs
with an ngspice log, the nine conversions took 488 to 547 s each (76 minutes), the agreement's
three conversions 458 to 464 s and sleep 385 to 400 s. Each run's CPU is higher with all eight
cores busy than alone: the same conversion deck took 391 to 466 s in a `signoff sim` run
beside one or two others. No single run took more than 10 minutes.

ngspice cuts the transient's truncation-error tolerance (trtol) from 7 to 1 in any deck that
holds an XSPICE device, here the control in d_cosim and its bridges, and then the error
estimate rather than the maximum step sets the time step. The conversion deck sets it back to
7 with `set xtrtol=7` and runs with a 16 ps maximum step, and the sleep deck sets 3. Against
the previous settings the conversion kept its codes and p_mw within 0.001 mW at tt and ss_cold
in 21 to 40% less CPU, and sleep's i_ua moved by 2.2 nA or less (doc/failures/bench_time.rst).
detector_mismatch and sh_slew run with an 8 ps step: against 5 ps it moves the pair's offset
by 6 uV and the slew 1.4 to 1.7% low (doc/failures/bench_time.rst).
Review decks that no row uses (atten_switch, atten_ladder, window_5ns, noise_5ns) run with
`signoff sim signoff/weydet.toml BENCH --corner tt`. The crossings of doc/design_review.rst run
with `signoff sim crossings/weydet_crossings.toml BENCH --corner NAME`, outside CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, the core and the top as include files |
| layout/ | the KLayout script that draws the detector pair, and the one that draws its picture |
| rtl/ | the conversion control in SystemVerilog |
| model/ | the behavioural model, its block decks, and the control's model |
| flow/ | the control's OpenROAD flow settings, SDC and run script |
| benches/ | the signoff decks, the d_cosim wrapper, the logic bench and the review decks |
| tools/ | measurement scripts, the model, agreement, control_model and flow benches, and the datasheet script |
| tests/ | pytest tests of the measurement scripts, their test cases, and the planted faults |
| signoff/ | the configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings, run outside CI |
| doc/ | the datasheet, block ports, design notes, failure notes and the design review record |
