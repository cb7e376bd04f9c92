Conversion control
==================

The control (``rtl/weydet_ctrl.sv``) sequences one conversion from START to
EOC. It measures the PA's pulse rate against the 50 kHz bench clock, divides
the pulse train so that the comparator is used on every D-th pulse, and runs
a 9-bit SAR from the comparator's READY. In the transistor benches the same
RTL runs in ngspice through d_cosim.

Normal operation
----------------

A rising edge on START latches HI and TEST_DIV1 and raises EN. We number the
CLK50K rising edges after START from 1. The bias settles during the first two
(the wake), and the rate count window runs from edge 3 to edge 28, exactly 25
periods (500 us). PA_EN rising edges inside the window are counted, and the
count n picks the divider D:

==================  ===  =========================
Count n in 500 us   D    SAR clock
==================  ===  =========================
below 80            1    50 to 160 kHz
80 to 319           4    40 to 160 kHz
320 to 1279         16   40 to 160 kHz
1280 and above      64   40 to 156 kHz (10 MHz)
==================  ===  =========================

A count on a limit takes the larger divider. Because the count of a window
holds floor(L f) or ceil(L f) pulses, a rate just above 158 kHz can read 80
and run the SAR at 39.5 kHz (failure note "Slowest SAR clock below 40 kHz").

The count state crosses into the PA_EN domain through two flip-flops, so the
divider is known on the third PA_EN rising edge after the window closes. From
the falling edge of that pulse, CMP_EN marks every D-th pulse. CMP_EN only
changes at a falling edge of PA_EN. It rises one whole off-time before a
marked pulse and falls at the marked pulse's own falling edge, after the
phases block has sampled it there. With D = 1 it stays high.

Each READY after a marked pulse is one SAR clock. Clock 1 sets the MSB trial,
clocks 2 to 10 resolve bits 8 to 0, and clock 10 latches CODE, raises EOC and
drops EN. CODE, EOC and ERR then hold until the next START.

For example, at 1 MHz the count reads 500, so D = 16 and the SAR runs at
62.5 kHz. The ten SAR clocks take 9 x 16 us after the first marked pulse, and
EOC comes about 0.71 ms after START.

Ports
-----

===========  ===  ==========================================================
Port         Dir  Function and timing
===========  ===  ==========================================================
START        in   rising edge starts a conversion, also in the middle of one
RST_N        in   asynchronous reset, active low, of every register
CLK50K       in   50 kHz, the wake, the count window and the watchdog
PA_EN        in   PA enable, 50 kHz to 10 MHz, 5% to 50% duty, both edges used
HI           in   range, latched at START
TEST_DIV1    in   forces D = 1 and skips the count, latched at START
CMP          in   comparator decision, sampled at the rising edge of READY
READY        in   latch decided, rising about 25 ns after a marked falling edge
CODE[8:0]    out  result, valid while EOC is high
EOC          out  end of conversion, high from the tenth SAR clock (or the
                  watchdog) until the next START
ERR          out  the watchdog ended the conversion, valid with EOC
B[8:0]       out  SAR trial for the attenuator, changes at the rising edge of
                  READY, 0 from a START until the next clock 1
CMP_EN       out  marks the pulses to compare, changes at falling edges of
                  PA_EN only (and falls with EN)
EN           out  powers the analog core, from START until EOC
HI_LATCHED   out  HI as latched at START
===========  ===  ==========================================================

Conversion timing
-----------------

Times are from START, with the first CLK50K edge up to 20 us later.

======================================  ====================================
Event                                   Time
======================================  ====================================
wake ends (CLK50K edge 2)               20 to 40 us
count window (edges 3 to 28)            40 to 560 us
divider known (third PA_EN rise)        up to 620 us at 50 kHz
first marked pulse                      the pulse after that
ten SAR clocks                          9 D pulse periods after the first
first reading, worst case               0.83 ms
watchdog (CLK50K edge 50)               980 us to 1 ms
======================================  ====================================

The worst first reading comes from the control_model bench (model, rates
50 kHz to 10 MHz, duty 5% to 50%, all phases), and the logic bench checks the
RTL's EOC time against the model within 1 ns in 29 rate cases.

Special cases
-------------

With TEST_DIV1 high at START, CMP_EN rises at the first falling edge of PA_EN
after the wake and every pulse is compared. The transistor conversion bench
runs this way.

The watchdog counts 50 CLK50K periods from START. If PA_EN is absent, stuck
high, or slows after the count so that ten SAR clocks do not fit, the
watchdog drops EN and raises EOC with ERR.

A START in the middle of a conversion restarts it. The count state goes back
to rest on the next CLK50K edge, a fresh window opens on edge 3, and the SAR
starts again at clock 1 on the new divider. Note that two START edges within
one CLK50K period are seen as one START for the count and the watchdog.

Clock domains
-------------

The control uses four clocks (PA_EN on both edges, CLK50K, READY and START)
and the asynchronous RST_N. EN low (idle) also resets the count, the
dividers, CMP_EN and the SAR trial.

=================================  ==========================================
Crossing                           Scheme
=================================  ==========================================
count state, CLK50K to PA_EN       Gray coded pair, two flip-flops per bit
divider, PA_EN rise to PA_EN fall  same clock, half-period path (5 ns at
                                   10 MHz and 5% duty)
CMP_EN as compared, to READY       stable from the falling edge until the
                                   next one, READY comes 25 ns after it
START toggles, to each domain      a domain restarts when its copy differs
=================================  ==========================================

CMP_EN changes on the same falling edge of PA_EN on which the hold flip-flop
of the phases block samples it, so that flip-flop needs CMP_EN held past its
own clock (PA_EN through a buffer and an inverter). The control's
clock-to-output delay on CMP_EN must therefore exceed that clock delay plus
the flip-flop's hold time. No bench checks this margin yet.
