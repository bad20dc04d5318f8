# 2.6 GHz rejection short at ss_cold

The first whole sign-off run (tones bench, schematic) gave rej_2g6_db = 17.7 dB at ss_cold against the 20
dB row, with 30.4 dB at tt, 21.2 dB at ss_hot and 33.9 dB at ff_cold, and the second (.ci/run on commit
dc5aa99) 18.26 dB at ss_cold. This note first blamed the Gm drain capacitance and the path node carrying
charge between banks.

The review of the first cut found two other causes, in the order of the figures. The measurement kept a
sample whose input span reached up to 0.37 ns into the next segment at ss_cold (0.36 ns at ss_hot, 0.15 ns at
tt, 0.09 ns inside at ff_cold), and an ideal chain reads 22.6 dB at 50 ps late (doc/notes/segment-sampling.md).
The unit reset through a 4.8 kohm transmission gate left 72 % of the old sample at ss_cold, so each bank
became y_n = x_n + 0.72 y_(n-1), which caps the 2.6 GHz null near 21 dB by itself.

Fix: every kept sample's whole span now lies 0.5 ns inside its segment, measured from the run's own phases,
and the second array cut resets each bank through a 40 um NMOS at VREF = 0.1 V, with a residue of 0.07 % at
ss_cold (array bench). The rerun figures are in the README.
