Behavioural model
=================

The model (``model/analog.py``) converts a port power into a code by the
control's own sequence, with every analog term taken from block simulations
at the corner under test. It is what judges the detection error over pulse
rates, duty cycles and carrier phases that a transistor run can't cover in CI
time. ``model/characterise.py`` holds the block decks, and
``tools/model_bench.py`` and ``tools/agreement_bench.py`` are the two command
benches that run them through the corner's header and netlist.

One comparison
--------------

For every SAR trial the model holds both detectors' increments over rest and
keeps the trial bit when the RF side's is larger, as the comparator does::

    dV_side = h_side(a_side) * s_side(w - d(theta_side)) + r_side(phi_hold)
              - k(t_rest) * dV_side(previous trial)

    keep  =  dV_rf - dV_tone - droop + offset  >  0

=================  ==========================================================
Term               Meaning
=================  ==========================================================
a_rf               base amplitude of the RF side, ``|T_rf| x EMF``
a_tone             base amplitude of the tone side, ``|T_tone(code)| x V_REF``
h_side(a)          settled law, ``g n V_T ln I0(a / (n V_T))``, fitted per side
s_side(w)          settling in a window of length w, ``1 - exp(-(w - w0)/tau)``
w                  window, from its release at PA_EN + t_W to the hold
d(theta)           part of the window that the carrier phase at release costs
r_side(phi)        S/H ripple at the carrier phase of the hold
k(t_rest)          share of the previous increment left at the next auto-zero
droop              S/H droop from the hold to the strobe
offset             random terms, as one offset of either sign (below)
=================  ==========================================================

The window follows the phases block: ``w = d / f - t_W + t_hold`` for a pulse
rate f and duty d, and the rest before a compared pulse is
``t_rest = D / f - d / f - t_release + t_W`` with the control's divider D.
Note that the hold lasts from the falling edge of PA_EN to the release after
READY whatever the pulse rate, so droop only acts up to the strobe.

Block simulations
-----------------

Each run of the model, model_sys or agreement bench makes these runs at its
corner:

===================  =========================================================
Deck                 What it gives
===================  =========================================================
attenuator           AC at 2.4 GHz of bias, attenuator, range nets, detector
                     pair and S/Hs. ``T_rf`` per range, and the tone base and
                     REFC node at 91 codes per range. The REFC loading
                     ``1/(1 + q(code))`` and the ladder's transfer are fitted
                     as quadratic in the code bits; the fit is checked at 45
                     other codes (within 1.2% at every corner so far)
phases               t_W, the hold, strobe and release delays of the phases
                     block with its latch
detector             transient of the front end at code 511 in the low range,
                     seven bursts: 40, 80 and 160 mV settled; 80 mV in 2.5 ns
                     windows at three carrier phases of release; 80 mV in
                     4 ns. Gives h, s, d, r and k
droop                the droop bench's own deck at the corner's temperature
noise                .noise of the front end (S/H outputs, tracking, with the
                     bases blanked and with the window open), of the bases at
                     the carrier, of the comparator network's clamps in
                     auto-zero, and of the preamplifier (below)
pair mismatch        the detector_mismatch deck with seeds 1 to 6 and the
                     kit's mismatch models (model bench only, about
                     18 CPU-s a sample)
===================  =========================================================

The model_sys bench runs the same block simulations and the sweep without
the random terms and without the mismatch runs. It holds model_systematic,
and the model's planted fault is aimed at it, because a fault reruns its
bench at every corner.

Random terms
------------

Three random terms move a decision, and the model adds them as a root sum
square at the S/H outputs. Each case of the sweep is converted with that
offset of either sign and without it.

=================  ==========================================================
Term               Where it comes from
=================  ==========================================================
pair mismatch      The model bench runs the detector_mismatch deck itself at
                   its own corner, with the kit's mismatch models and seeds
                   1 to 6. The input-referred offsets give a sample sigma,
                   and we take 3 sigma at the upper end of its 95%
                   confidence interval (``s sqrt((N - 1) / chi2(0.05, N - 1))``,
                   2.09 times the sample sigma at N = 6). It enters times
                   the slope in the window
comparator         0.5 mV at its input, the specification's bound. A
residual           mismatch sample of the comparator costs about 45 CPU-s,
                   and from the few samples that would fit the bench the
                   upper 3-sigma bound comes out above 0.5 mV anyway
                   (2.09 times the sample sigma at N = 6, as for the pair),
                   so the bound is the smaller figure
noise              3 sigma of the sum of the generators below
=================  ==========================================================

The noise of one comparison is an estimate from .noise, because ngspice has
no periodic noise analysis and its devices are silent in transient. It has
three parts, added as powers:

- The front end's noise at the S/H outputs, weighted by the auto-zero's
  double sampling, ``2 (1 - cos(2 pi f w))`` for a window w. The density is
  the larger of two runs at each frequency: with the bases blanked, as at
  the auto-zero sample, and with the window open, where the source, R_M and
  the ladder reach the bases. The preamplifier's input-referred noise is
  added to it.
- The kT/C that the comparator network's input clamps leave on PIP and PIN
  at the end of auto-zero. A .noise of the network in auto-zero, driven as
  from the S/Hs' hold capacitors, gives the total, and an AC run with the
  clamps open refers it to the S/H outputs.
- Noise at the bases near the carrier, which the detector mixes down. Its
  component in phase with the carrier has twice the bases' density
  (``S_c``, from a .noise of the bases with the window open), and the window's
  settling (time constant tau) filters it from the release, so
  ``sigma = h'(a) S_c sqrt((1 - exp(-2 w / tau)) / (2 tau))``.

At ss_cold the largest generators of the front end's noise are the S/H
switches, then the followers and their current sources, then the detector
pair's base resistors (a .noise of the window-open deck with its device
summary, run by hand).

The sweep
---------

Both ranges are swept from their bottom to their top in 0.25 dB steps, at 18
pulse rates from 50 kHz to 10 MHz (including both sides of each divider
boundary), duty cycles of 5, 10, 20, 35 and 50%, and eight carrier phases.
model.err_db is the worst signed error and sys_db the same without the random
terms. The bench also prints the terms at the worst case.

Error budget at the worst case
------------------------------

The model bench prints the terms at the worst case of its corner. From the
CI run of this revision (model, drawn pair extracted, other blocks
schematic), each random term referred to the base as a 3-sigma amplitude:

=======  =======================  =====  =====  =====  ==========  =====  ======  ======  ======
Corner   Worst case               Base   Slope  Pair   Comparator  Noise  Sys     Random  Total
                                  mV            mV     mV          mV     dB      dB      dB
=======  =======================  =====  =====  =====  ==========  =====  ======  ======  ======
tt       -9.75 dBm low, 10 MHz    40.2   0.350  0.26   1.43        2.47   -0.17   0.60    -0.83
ss_cold  -3.75 dBm high, 10 MHz   39.8   0.279  0.26   1.79        2.27   +0.47   0.61    +1.14
ff_hot   -9 dBm low, 10 MHz       44.2   0.367  0.24   1.36        2.88   -0.30   0.61    -1.13
=======  =======================  =====  =====  =====  ==========  =====  ======  ======  ======

Every worst case is a 5 ns burst at 5% duty, a window of 2.9 to 3.1 ns.
The slope is that of the S/H output in the window, which divides the
comparator's residual and the noise when they are referred to the base.
The total is the error of the conversion with the random terms' root sum
square added to the decision. It is not the sum of the two columns before
it, because the code moves in whole steps.

The review bench benches/review/noise_5ns.sp is meant to check the noise
estimate: 52 bursts of 5 ns at ss_cold, with seeded trrandom sources at
the RF and host resistances, the base resistors and the S/H inputs (the
S/H's generators as one white source of 10.5 nV/rtHz at its input, sized
from the window-open .noise at ss_cold), against a run without them. It is
run by hand, because with noise sampled every 20 ps a run did not finish
in 40 minutes. With 40 ps both runs stopped with "timestep too small" (the
run without noise sources at 80 ps, the one with them at 48.7 ns), so no
figure is recorded yet.

Limits of the model
-------------------

- The S/H ripple is the tracked ripple just before the hold. The hold edge
  averages some of it away, so this errs on the large side.
- The front end's noise is taken in the low range and used for both.
- The detector deck releases its short windows at three carrier phases, and
  the release delay ``d(theta)`` is fitted as one harmonic of that phase.
- The carry-over is fitted to the S/H's return after the largest burst.
  At the rests of the sweep it is below 0.02%.
