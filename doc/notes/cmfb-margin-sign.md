# CMFB margin taken from the first crossing only

The cmfb bench took the margin as 180 degrees plus the phase at the first downward unity crossing. A loop of the
wrong sign starts at 180 degrees and read about 270 degrees there, which passed, and a later crossing (a
resonance above the first crossover) was never looked at.

The margin now comes from benches/lib/loop_margin.inc. It requires the loop gain to be above unity and within
90 degrees of zero at the lowest frequency (negative feedback in the bench's sign convention), takes every
unity crossing up or down, folds each crossing's phase to the angle between the loop gain and -1, and reports
the smallest. It fails with no figure when the sign is wrong, when there is no crossing, or when the loop is
still above unity at the end of the sweep. tests/loop_margin.test checks it on loop gains written in s: two
poles (66.16 degrees), three poles (7.03 degrees), a resonance that makes the third crossing the worst (29.1
against 90.1 degrees), a band-pass bump whose later crossings are better (7.5 against 120 degrees), the wrong
sign, no crossing, no fall, and a missing or unparsable loop.
