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

Every figure below comes from `signoff run signoff/weydet.toml` on schematic transistors
(no layout is drawn yet), copied from its spec/table.md of the CI run of this revision. The conversion rows run the whole
circuit, every analog block as transistors and the control in d_cosim. The model rows, the
control rows, the logic bench and the flow are not built yet and stand in `signoff/pending`.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| conversion_low_tt | within 0.8 dB | -0.01 to +0.50 dB | tt, -10 and 0 dBm, low range | met (schematic) |
| conversion_high_tt | within 0.8 dB | +0.01 dB | tt, +6 dBm, high range | met (schematic) |
| conversion_corners | within 0.8 dB | +0.48 to +0.62 dB at tt and ff_hot; +0.73 dB (low range) and +0.92 dB (high range) at ss_cold | -4 dBm, both ranges | open: missed at ss_cold, high range |
| power | at most 1.6 mW | 1.04 mW (0.85 to 1.15 mW over the corners) | tt, +6 dBm, high range | met (schematic) |
| detector_mismatch | 3-sigma within 1.5 mV | 0.02 to 0.86 mV (mean 0.44, sigma 0.14) | tt, 50 samples | met (schematic, not the drawn pair) |
| comparator_offset | within 0.5 mV, every sample | -1.05 to +1.75 mV, mean +0.38, sigma 0.65 mV (16 of 30 outside) | tt, 30 samples | open: missed (signoff sim of the widened staircase) |
| wake | at most 2 us | 1.29 to 1.79 us | ss_cold worst | met (schematic) |
| droop | within 1 mV | 0.03 to 0.27 mV | ff_hot worst | met (schematic) |
| base_headroom | at most 0.15 V | -0.02 to 0.034 V | 1.14 V, -40 C | met (schematic) |
| base_swing | at most 160 mV | 94 to 126 mV | 1.14 V, -40 C | met (schematic) |
| sleep_current (stretch) | at most 1 uA | 0.04 to 0.91 uA | 85 C, ff_hot worst | met (schematic) |

The conversion reads high by about 0.5 dB at -4 and -10 dBm at tt, and by 0.92 dB at ss_cold.
Most of it is the tone arriving low at code 161 (4.5% at tt, 6.6% at ss_cold): the reference
node loses 3.3 to 3.6% to the host's 10 ohm and the coupling capacitor, and the ladder's
switches lose 1.0% at tt and 3.4% at ss_cold (benches/review/atten_ladder.sp). The detectors add
about 2% in detector_mismatch's nominal run, where at equal base amplitudes the tone's increment
comes out smaller than the RF's.

## Setting up and running

The tools come with the machine image: ngspice 45 with XSPICE and the Icarus co-simulation
loader, Icarus Verilog, Yosys, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`. The Python
packages are installed with

    python3 -m pip install numpy scipy pytest

One conversion at typical (high range, -4 dBm), as schematic transistors with the control in
d_cosim:

    make conversion

The tests:

    make test

The whole sign-off, as CI runs it, is `bash .ci/run`.

`signoff` is a tool the project needs: it runs our benches over the corners and mismatch samples
and holds each figure to the specification's locked rows in `signoff/weydet.limits.toml`. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the list in `signoff/pending`, which CI prints.

## Benches

Each bench is a plain ngspice deck in benches/, run by signoff at every corner its row names.
Times are wall-clock seconds of one run on one core of this machine, with seven runs side by
side.

| Bench | What it runs | Figures | Time of one run |
|---|---|---|---|
| conversion | the whole IP, ten SAR clocks at 10 MHz and 50% duty, 1.12 us of 2.4 GHz | err_db, p_mw, code | 1250 to 1320 s |
| detector_mismatch | bias, attenuator, range nets, detector pair, S/H loads | offset_mv, static_mv | 23 to 29 s |
| comparator_offset | bias, two S/H, comparator network, preamp, latch, phases; 61 comparisons | offset_mv | about 480 s |
| wake | bias, attenuator, range nets, detector pair, S/H loads, from sleep | settle_us | 6 s |
| droop | two S/H with the comparator as load, 20 us of hold | droop_mv | 3 s |
| headroom | bias, attenuator, range nets, detector pair at the top of each range | vbc_v, base_mv | 22 s |
| sleep | the whole IP held in reset | i_ua | about 60 s |
| sh_slew, phases_div4 | review cases kept as rows of our own | slew_mv_ns, t_w_ns and unmarked-pulse levels | 7 and 56 s |

The whole `bash .ci/run` took 39 minutes on 8 cores in a clean clone, most of it in the nine
conversions (signoff run: 2326 s of wall time for the spec check).
Review decks that no row uses (atten_switch, atten_ladder, window_5ns) run with
`signoff sim signoff/weydet.toml BENCH --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, the core and the top as include files |
| rtl/ | the conversion control in SystemVerilog |
| benches/ | the signoff decks, the d_cosim wrapper and the review decks |
| tools/ | measurement scripts run after the decks |
| tests/ | pytest tests of the measurement scripts, and their test cases |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | block ports, design notes and the design review record |
