# Reset residue of the third cut at the slow corners

The array bench's first run of the third cut (schematic) left 1.37 % of the differential sample in a
cleared unit at ss_hot and 0.62 % at ss_cold, and 1.16 to 1.29 % of the common mode at the slow
corners, against the 1 % target. The bench shares bank A of both paths onto the share nodes, turns
CLEAR on with EV still on for 1.2 ns, as the sequencer does in state 2 or 6, and reads the unit's top
plate against VREF before EV opens.

A unit is cleared through its own EV switch into the share node and through CLEAR to VREF. With 8 um
EV switches (about 140 ohm at VREF, ss_hot) and 60 um CLEAR switches against eight units, the two
time constants were each about 120 ps, so 1.2 ns left too much behind.

## Fix

The EV switches are 12 um and the CLEAR switches 90 um. The EV and CLEAR drivers grew to 24/12 um for
their heavier lines (about 0.45 and 0.3 pF). The bench then gives 0.15 % differential and 0.71 %
common mode at ss_hot, and 0.05 % and 0.81 % at ss_cold. The common-mode part that is left follows
VREF, which the clears of both pairs pull by several millivolts.
