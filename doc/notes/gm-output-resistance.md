# gm output resistance below its target

With L = 0.13 um input devices the gm bench at tt gave r_out = 1.22 kohm, so r_out C_u = 0.92 ns against the 2 ns target. Both halves of each device see a source that the other half holds near 1/gm, and the short devices have gds/Id near 1/V.

Moving both input types to L = 0.25 um (PMOS widened to 112 um a half to keep its overdrive) raised r_out to 1.85 kohm (1.39 ns) and raised the input capacitance to 0.21 pF differential, which the L-match now tunes out. The target is still not met. A longer channel again, or a cascode where the 1.08 V headroom allows, is the next step. DR9 says r_out sets gain only, so the array and model benches carry it.

The noise redesign (doc/notes/gm-noise-above-budget.md) moved the PMOS inputs to L = 0.18 um, which left
r_out C_u near 1.1 ns at every corner (gm bench). The target is still not met, and the array and model
benches carry it.
