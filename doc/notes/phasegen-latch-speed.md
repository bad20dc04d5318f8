# Divider latches too slow at ss_hot

The first phasegen run at ss_hot (1.08 V, 105 C) showed the divider's latch nodes creeping between 0.2 and 0.9 V over a whole CK phase, and the phases came out scrambled (q_skew_ps near -1500, power down to 1.9 mW). The pass gates (1u/2u) were fed by 1u gates and loaded by the 3u/6u first driver stage, so they could not flip the cross-coupled keepers within 312 ps at that corner.

We widened the pass gates to 1.5u/3u, made the data gates 1.5u (with stacked devices doubled), and moved the phase drivers to four inverters starting at 1.5u/3u so that the latch node sees less load. The latch nodes then swing rail to rail at ss_hot (private ngspice run on the phasegen alone, then `signoff sim ... phasegen --corner ss_hot`).

The pass gates, the data gates and the first two driver stages were later doubled together, which keeps
these ratios (doc/notes/xtalk-cold-mismatch.md).
