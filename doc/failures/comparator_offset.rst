Comparator offset after auto-zero
=================================

What failed
  comparator_offset at tt over 30 mismatch samples: -1.05 to +1.75 mV, mean
  +0.38 mV and sigma 0.65 mV, against 0.5 mV in every sample. The nominal run
  gives -0.05 mV, so the auto-zero works without mismatch. A first staircase
  of +-1.5 mV left two samples undecided, so it now spans +-3 mV in 0.1 mV
  steps (61 comparisons).

Cause
  Not yet found. The residual is six times the planned 0.1 mV sigma, so
  something that the auto-zero does not see is mismatched: candidates are the
  S/H hold pedestal (its switches open after auto-zero has ended), the
  comparator's response to the 70 mV common-mode step, and the injection of
  the auto-zero switches.

Status
  Open, first attempt recorded here. The row stays in signoff/pending with
  its figure.
