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

Each run of the model or agreement bench makes these runs at its corner, in
about 75 CPU-seconds:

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
noise                .noise of the front end (S/H outputs, tracking at rest)
                     and of the preamplifier. One comparison is the hold
                     sample less the auto-zero sample, so the densities are
                     weighted by ``2 (1 - cos(2 pi f w))``. ngspice has no
                     periodic noise analysis, so this is an estimate
===================  =========================================================

Random terms
------------

The pair's mismatch (1.5 mV at the input, 3-sigma) and the comparator's
residual (0.5 mV at its input, the worst of 30 samples) are taken at the
specification's own bounds, which the transistor rows detector_mismatch and
comparator_offset hold. Benches share no results, so the model does not use
those rows' figures. The noise enters at 3 sigma. The three are added as a
root sum square at the S/H outputs, and each case of the sweep is converted
with that offset of either sign and without it.

The sweep
---------

Both ranges are swept from their bottom to their top in 0.25 dB steps, at 18
pulse rates from 50 kHz to 10 MHz (including both sides of each divider
boundary), duty cycles of 5, 10, 20, 35 and 50%, and eight carrier phases.
model.err_db is the worst signed error and sys_db the same without the random
terms. The bench also prints the terms at the worst case.

Limits of the model
-------------------

- The S/H ripple is the tracked ripple just before the hold. The hold edge
  averages some of it away, so this errs on the large side.
- The front end's noise is taken in the low range and used for both.
- The detector deck releases its short windows at three carrier phases, and
  the release delay ``d(theta)`` is fitted as one harmonic of that phase.
- The carry-over is fitted to the S/H's return after the largest burst.
  At the rests of the sweep it is below 0.02%.
