# 3.2 GHz rejection at the slow corners after the second array cut

The first .ci/run of the second array cut (tones bench, schematic) gave rej_3g2_db = 18.78 dB at ss_hot and
18.94 dB at ss_cold against the 20 dB row, with 29.15 dB at tt and ff_cold and 24.16 to 32.30 dB over the
mismatch samples. The first cut met the row at every corner (20.64 dB at ss_hot), so this is a regression.

At ss_hot the two phase-reversed 3.2 GHz responses are nearly the same vector (r0 = (-0.74, -0.42) mV and
r90 = (-0.72, -0.46) mV), where a tone would give two vectors in quadrature. That is the signature of an
output that drifts slowly through the four 3.2 GHz segments (0, 180, 90 and 270 degrees, in that order),
which the reversal of each pair does not remove. The 3.2 GHz segments follow the two larger tones, so a slow
tail of the chain after them, for example the differential level of the Gm drains behind the coupling
capacitors, which only r_out restores, is one candidate; this has not been checked.

This is the first attempt at the row with the new array. The next steps are to find the drift (the drain
and array input levels over the tones run at ss_hot), and to order or pair the segments so that a linear
drift cancels. The row stays open, with its figures above.
