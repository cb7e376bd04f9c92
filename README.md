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

RESULTS_TABLE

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

BENCH_TABLE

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
