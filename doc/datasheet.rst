weydet datasheet
================

weydet is a pulsed-RF peak power detector for the PA of a 2.4 GHz
microcontroller on IHP SG13G2. It reads the peak power of the chip's own PA
from a coupled sample and returns a 9-bit code. A successive-approximation
loop matches a calibration tone at the carrier, set by the code and gated by
the same PA-enable pulse, against the RF in two matched npn13G2 peak
detectors, so the detectors only have to be monotonic and matched. The IP
measures its own pulse rate, converts within 1 ms, and draws leakage only
between conversions.

::

   RFIN ─[R_M]──[range net]──┐                ┌─ OUTRF ─[follower, S/H]─┐
                             ├─ detector pair ┤                         ├─[comparator]─┐
   REFIN ─[AC]─[R-2R]─[range net]──┘          └─ OUTTN ─[follower, S/H]─┘              │
               ▲ B[8:0]               ▲ window clamps, hold, auto-zero (phases)        │
               └──── control: rate count, divider, SAR, EOC, watchdog ◄────────────────┘
   IREF ─[cascoded bias mirror, EN]─► sinks, followers, preamp, base bias, VCM

The code reads as peak power at the 50-ohm port:

    P = 20 log10((CODE + 0.5) / 512 x V_FS / 160 mV) dBm

with V_FS = 160 mV in the low range (HI = 0, -10 to 0 dBm) and 320 mV in the
high range (HI = 1, -4 to +6 dBm). For example, CODE = 161 in the high range
reads -4.0 dBm.

Every figure in this datasheet names the run that made it and what it comes
from: the model (fitted to block simulations at the same corner), the
schematic, or the extracted layout of the detector pair. "CI run" is
``signoff run signoff/weydet.toml`` and ``signoff run signoff/detpair.toml``
of the revision that carries this datasheet, on schematic transistors with
the detector pair extracted from its drawn layout.

Pins
----

===========  =====  ==============================================================
Pin          Dir    Function
===========  =====  ==============================================================
VDD, VSS     power  1.14 to 1.26 V
RFIN         in     coupled PA sample. The coupler and its 6 dB network are on
                    the board. At the port, 0 dBm is an EMF of 160 mV peak
                    behind the board's 25 ohm, as in Operating conditions. The
                    pin itself sits a few percent lower, because the IP loads
                    that source (R_M into the range net, the shunt and bias
                    resistors to VCM)
REFIN        in     continuous 2.4 GHz reference from the host's buffer, a peak
                    EMF of 160 mV in the low range and 320 mV in the high range
                    behind the buffer's 10 ohm, as in Operating conditions. The
                    pin sits lower because the ladder loads it. AC-coupled on
                    chip (41 pF)
IREF         in     10 uA into the IP
PA_EN        in     PA enable, 50 kHz to 10 MHz, 5% to 50% duty. Gated with EN at
                    the pin, so it clocks nothing while the IP sleeps
CLK50K       in     50 kHz reference clock
START        in     rising edge starts a conversion, also during one
RST_N        in     asynchronous reset, active low
HI           in     range, latched at START
TEST_DIV1    in     forces divide-by-1 and skips the rate count, latched at START
CODE[8:0]    out    result, valid while EOC is high
EOC          out    end of conversion, high until the next START
ERR          out    the watchdog ended the conversion, valid with EOC
===========  =====  ==============================================================

Operating conditions
--------------------

============================  ==========================================
Condition                     Range
============================  ==========================================
supply                        1.14 to 1.26 V
temperature                   -40 to 85 C
process corners signed off    tt (1.2 V, 27 C), ss_cold (ss, 1.14 V,
                              -40 C, wcs passives and HBT), ff_hot (ff,
                              1.26 V, 85 C, bcs)
RF drive (board)              EMF 160 mV x 10^(P/20) behind 25 ohm,
                              PA output 1 ns after PA_EN with 1 ns ramps
reference drive (host)        10 ohm, at 90 degrees to the RF
pulse rate, duty              50 kHz to 10 MHz, 5% to 50%
============================  ==========================================

Timing
------

The control counts PA_EN pulses over 25 CLK50K periods, picks the divider D
(1, 4, 16 or 64) that puts the SAR clock between 40 and 160 kHz, and then
compares every D-th pulse. Each comparison holds both detectors at the
falling edge of PA_EN and decides about 8 ns later (READY), so a code bit
changes in the off-time, never in a window. ``doc/control.rst`` describes the
control in full.

=======================================  ================  ==========================
Parameter                                Value             Source
=======================================  ================  ==========================
HI, TEST_DIV1 setup and hold at START    20 ns, 20 ns      flow SDC, held by the flow
wake, START to count window              20 to 40 us       RTL (two CLK50K edges)
count window                             500 us            RTL (25 CLK50K periods)
SAR clock                                39.5 to 160 kHz   control model, CI run
SAR clocks to EOC                        10                control model, CI run
first reading, START to EOC, worst       0.83 ms           control model, CI run
watchdog, START to EOC with ERR          0.98 to 1 ms      RTL (50 CLK50K periods)
window delay t_W from PA_EN rising       2.14 to 2.96 ns   schematic, CI run
hold from PA_EN falling (tt)             0.42 ns           schematic, model bench
decision (READY) from PA_EN falling, tt  8.0 ns            schematic, model bench
=======================================  ================  ==========================

The slowest SAR clock can fall to 39.5 kHz just above 158 kHz, where a count
can read either side of its limit. That is 1.25% short of 40 kHz and stays
open (failure note "Slowest SAR clock below 40 kHz").

Electrical characteristics
--------------------------

.. include:: datasheet_table.rst

Curves
------

Code against port power at every corner, from the model (1 MHz, 50% duty,
no random terms):

.. image:: datasheet_transfer.png

The worst detection error over each range at each pulse rate, for 5% and 50%
duty, from the model with the random terms at their bounds (pair 1.5 mV
3-sigma, comparator 0.5 mV, noise 3-sigma):

.. image:: datasheet_error.png

The SAR clock against pulse rate, from the control model. Where a count can
read either of two values, both are drawn:

.. image:: datasheet_sar_clock.png

The curves are made by ``tools/datasheet_plots.py`` from the model bench's
results of the CI run (``model.json`` in each corner's run folder) and from
the control model.

Layout
------

The drawn core is the detector pair with its hold capacitors, emitter sinks
and base bias, in common centroid (81.2 um x 103.6 um). ``doc/detpair_layout.rst``
describes it. The rest of the IP is schematic, with estimated wire loads.

.. image:: detpair_layout.png
   :width: 50%

Open items
----------

Seven rows are missed after three recorded attempts and stay in
``signoff/pending`` with their best figures:

* model_error: the detection error over the whole sweep reaches 1.1 dB at
  ss_cold and ff_hot with 5 ns bursts at the bottom of a range, where the
  short window's slope divides the comparator's residual and the noise
  (failure note "Model detection error at the bottom of the ranges"). Without
  the random terms the model's error stays within model_systematic's 0.8 dB
  at every corner.
* model_agreement: with 5 ns bursts the model reads 6 to 7 LSB below the
  transistors at tt and ff_hot.
* review_sh_settle: the S/H reaches 36 to 57% of a settled increment in a
  2.5 ns window (failure note "S/H too slow for a 2.5 ns window").
* review_base_gain, review_base_match and review_reference_loading: the base
  gets 0.76 to 0.78 of the detector input, the tone matches the RF within
  2.2%, and the reference node sits up to 4.7% low against the host's 10 ohm
  (failure note "Base signal against the reference load").
* control_sar_clock_min: 39.5 kHz against 40 kHz, as analysed in the design
  review (finding 7).
