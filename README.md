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
              └──────── control: START, wake count, SAR, EOC, watchdog ◄────────────┘
 IREF ─[cascoded bias mirror, EN]─► emitter sinks, followers, preamp, base bias, VCM
```

The code reads as peak power at the 50-ohm port:
P = 20 log10((CODE + 0.5) / 512 x V_FS / 160 mV) dBm, with V_FS = 160 mV in the low range
(HI = 0, -10 to 0 dBm) and 320 mV in the high range (HI = 1, -4 to +6 dBm).

## Results

Every figure below comes from the CI run of this revision (`signoff run signoff/weydet.toml`
and `signoff run signoff/detpair.toml`, from their spec/table.md), on schematic transistors with
the detector pair extracted from its drawn layout. The conversion rows run the whole circuit,
every analog block as transistors and the control in d_cosim. The model rows, the control rows,
the logic bench and the flow are not built yet and stand in `signoff/pending`.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| conversion_corners | within 0.8 dB | +0.22 to +0.32 dB (codes 331 to 333 for 322.6, and 167 for 161) | tt, ss_cold, ff_hot; -4 dBm, both ranges | met |
| conversion_low_tt | within 0.8 dB | -0.01 dB (0 dBm, code 511) and +0.29 dB (-10 dBm, code 167 for 161.4) | tt, low range | met |
| conversion_high_tt | within 0.8 dB | +0.01 dB (code 511 for 510.3) | tt, +6 dBm, high range | met |
| power | at most 1.6 mW | 1.16 mW | tt, +6 dBm, high range | met |
| detector_mismatch | 3-sigma within 1.5 mV | -0.48 to +0.30 mV (mean -0.09, sigma 0.13 mV; rest offset sigma 3.6 mV) | tt, 50 samples, drawn pair | met |
| comparator_offset | within 0.5 mV, every sample | -0.225 to +0.225 mV (mean -0.01, sigma 0.11 mV) | tt, 30 samples | met |
| wake | at most 2 us | 1.16 to 1.60 us | ss_cold worst | met |
| droop | within 1 mV | 0.03 to 0.35 mV | ff_hot worst, 85 C | met |
| base_headroom | at most 0.15 V | -0.029 to +0.030 V | 1.14 V, -40 C | met |
| base_swing | at most 160 mV | 90 to 123 mV | 1.14 V, -40 C | met |
| sleep_current (stretch) | at most 1 uA | 0.02 to 0.82 uA, with PA_EN pulsing at 10 MHz and REFIN running | 85 C, ff_hot worst | met |
| pair_mismatch (detpair.toml) | 3-sigma within 1.5 mV | -0.45 to +0.24 mV | tt, 50 samples, the drawn pair alone | met |
| drc, lvs (detpair.toml) | no error, a match | no error, 29 devices and 7 ports match | the drawn pair | met |
| review_follower_slew (own) | at least 150 mV/ns | 207 to 259 mV/ns | ff_hot worst | met |
| review_window_delay (own) | 2.0 to 3.0 ns | 2.14 to 2.96 ns | ss_cold worst | met |
| review_unmarked_* (own) | WIN, HOLD, STROBE at most 0.1 V, AZ at least 1 V | at most 2 mV, AZ at least 1.12 V | every corner | met |

Beyond the rows, the conversion was run at the ends of each range at ss_cold and ff_hot and near
the top of each range at ss_cold (`signoff sim` and the same decks run by hand, schematic with the
drawn pair): -0.01 to +0.30 dB at -10, 0 and +6 dBm, +0.28 dB at -1 dBm in the low range (code
471 for 455.8) and +0.38 dB at +5 dBm in the high range (code 475 for 454.7). These runs were made
one revision earlier, with the preamp's first pair at 48u/0.5u, and at ff_hot also before PA_EN
was gated at the pin; they were not repeated on this revision. Both planted faults
are caught: a hold switch ten times too wide fails droop, and a missing via under the lower row
of hold capacitors fails the pair's LVS.

The conversion reads high by 0.2 to 0.3 dB at -4 dBm at every corner (code 167 for 161 in the
high range). What remains is mostly REFIN loading: the host's 10 ohm against the ladder's own
input resistance, which falls with the code, puts the reference node 3.1% low at code 161
(benches/review/atten_ladder.sp). The ladder switches are tracked by two copies of the leg switch
in the RF path, and the tone no longer leaks into its detector's rest (doc/failures).

The drawn detector pair is in doc/detpair_layout.rst.

![detector pair](doc/detpair_layout.png)

## Setting up and running

The tools come with the machine image: ngspice 45 with XSPICE and the Icarus co-simulation
loader, Icarus Verilog, Yosys, KLayout, Magic, Netgen, the IHP SG13G2 PDK under `$PDK_ROOT`, and
`signoff`. `make deps` installs the Python packages that the scripts and tests import (numpy,
scipy, pytest), and `make test` and `make conversion` run it first.

`make build` builds the control's co-simulation and synthesis check and draws the detector pair
(build/layout/detpair.gds).

One conversion at typical (high range, -4 dBm), as schematic transistors with the drawn pair and
the control in d_cosim, prints a line for each SAR clock:

    make conversion

The tests:

    make test

The whole sign-off, as CI runs it, is `bash .ci/run`.

`signoff` is a tool the project needs: it runs our benches over the corners and mismatch samples,
checks the drawn pair's DRC, LVS and extraction, and holds each figure to the specification's
locked rows in `signoff/weydet.limits.toml` and `signoff/detpair.limits.toml`. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the list in `signoff/pending`, which CI prints.

## Benches

Each bench is a plain ngspice deck in benches/, run by signoff at every corner its row names.
CPU seconds are those of one run in the CI run of this revision.

| Bench | What it runs | Figures | CPU of one run | Runs in CI |
|---|---|---|---|---|
| conversion | the whole IP, ten SAR clocks at 10 MHz and 50% duty, 1 us of 2.4 GHz | err_db, p_mw, code | 562 to 692 s | 9 |
| detector_mismatch | bias, attenuator, range nets, drawn pair, S/H loads | offset_mv, static_mv | 21 to 29 s | 50 |
| comparator_offset | bias, two S/H, comparator network, preamp, latch, phases; eight trials of a search | offset_mv | 37 to 52 s | 30 |
| wake | bias, attenuator, range nets, drawn pair, S/H loads, from sleep | settle_us | 3 s | 3 |
| droop | two S/H with the comparator as load, 20 us of hold | droop_mv | 2 s | 3, and 3 more for the fault |
| headroom | bias, attenuator, range nets, drawn pair at the top of each range | vbc_v, base_mv | 13 to 14 s | 6 |
| sleep | the whole IP held in reset, PA_EN pulsing, REFIN running | i_ua | 438 to 494 s | 3 |
| sh_slew | S/H pair driven from the drawn pair at +6 dBm | slew_mv_ns | 164 to 166 s | 3 |
| phases_div4 | phases with CMP_EN marking every fourth pulse | t_w_ns, unmarked-pulse levels, az_glitch_v | 36 to 38 s | 3 |
| pair_mismatch (detpair.toml) | the drawn pair alone, with bias and S/H loads | offset_mv | 7 to 14 s | 50 |

The whole `bash .ci/run` in a clean clone with an empty HOME took 26 minutes of wall time on 8
cores and 176 CPU-minutes (2.93 CPU-hours, user and system, from the shell's `times`), and 23
minutes and 158 CPU-minutes when repeated on the same revision with the machine otherwise idle.
Every figure was the same in both runs. In the first, the benches' runs were 175 minutes: conversion 92, comparator_offset 21, detector_mismatch 19,
sleep 23, sh_slew 8, pair_mismatch 8, the rest 4. No single run took more than 12 minutes.

The conversion's maximum step is 12 ps. At tt and ss_cold (-4 dBm, high range) 8, 12 and 16 ps
all gave code 167; 8 ps took 852 and 864 s and 16 ps 766 and 790 s against 562 to 692 s at 12 ps,
on a machine loaded alike (the 8 ps runs were made before the comparator's last change, which the
other two carry).
Review decks that no row uses (atten_switch, atten_ladder, window_5ns) run with
`signoff sim signoff/weydet.toml BENCH --corner tt`. The crossings of doc/design_review.rst run
with `signoff sim crossings/weydet_crossings.toml BENCH --corner NAME`, outside CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, the core and the top as include files |
| layout/ | the KLayout script that draws the detector pair, and the one that draws its picture |
| rtl/ | the conversion control in SystemVerilog |
| benches/ | the signoff decks, the d_cosim wrapper and the review decks |
| tools/ | measurement scripts run after the decks |
| tests/ | pytest tests of the measurement scripts, their test cases, and the planted faults |
| signoff/ | the configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings, run outside CI |
| doc/ | block ports, design notes and the design review record |
