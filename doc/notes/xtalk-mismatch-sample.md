# Crosstalk after trim over mismatch

The first whole sign-off run (trim bench, tt, five mismatch samples, schematic) left two of five samples
short of the -18 dB row after trim: sample 3 at -17.6 dB (code 18, -14.9 dB untrimmed) and sample 4 at
-17.0 dB (code 16), and the second run (.ci/run on commit dc5aa99) -17.78 and -17.39 dB with the same codes.
This note first put it down to the monitor's comparator offset (0.71 and 1.03 mV sigma) and to divider
mismatch that the monitor cannot see.

The review of the first cut found the main cause in the bench. ngspice draws mismatch instance by instance
in the order the netlist is expanded. The search deck expanded the phase generator first and the chain deck
the match, bias and Gm first, so each sample's code was found on another phase generator and monitor than
the one that was then measured. The search also started CKB's averages from one minus CK's duty, so a CKB
error was not seen.

Fix: the phase generator and monitor are now the first instances of the chip and the chip the first of the
fixture, the trim bench prints one drawn parameter of a monitor input device and one of a divider device
from both decks and fails on a difference, and CKB's averages start from CKB's own duty
(doc/notes/trim-search-die.md). The comparator offset was lowered too, to 0.39 and 0.51 mV sigma
(doc/notes/monitor-comparator-offset.md). The rerun figures are in the README.
