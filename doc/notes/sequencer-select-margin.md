# Select settling before the window, third cut

The first sequencer run of the third cut (sequencer bench, schematic, tt) gave a margin of -10 to
-21 ps from the select's 90 % point to its window, against the 100 ps target, and -61 to -81 ps at
ss_cold, where units 0 and 4 were not up at all when their window opened. Every select is decoded
from the counter that steps at the opposite phase's rising edge, so it has 625 ps from that edge.
Units 0 and 4 used most of it: Q3 fell, the NAND and driver took SEL7 down, an inverter turned the
line into FREE7, and a three-input NAND and the driver brought SEL0 up, 637 ps after the edge at tt.
The EV lines rose 38 ps (tt) to 56 ps (ss_cold) before the lagging path's last select fell, because
EV was decoded from N3, which rises one inverter before Q3 falls.

## Fix

Units 0 and 4 and the EV lines now wait for the NAND decode of the select before them (FREE7,
FREE3) instead of the line. That select falls one driver after FREE rises, while units 0 and 4 rise
a three-input NAND and a driver after it, and EV a three-input NAND and its larger driver after it,
so both stay behind the falling line. The selects' gates and drivers were widened, and units 0 and 4
got the widest drivers, since they are the latest. SEL3 and SEL7, which have slack, got narrower
drivers so that FREE3 and FREE7 carry less.

## A flop that glitched

Doubling the whole TSPC flop (evaluate stack, output stage and inverter) made the counters skip
states at ss_cold. With the clock high, QB is pulled down through the clocked stack until Y has
discharged, and Y discharged slowly because X, floating while the clock is high, sagged to about
0.7 V through the wider evaluate device's overlap. QB dipped to 0.45 V and once stayed near mid-rail
for a whole state. The flop now keeps its 3 um clocked stack, while the QB pull-up is 10 um, which
holds QB up while Y falls, and the input stage is twice as wide so that X holds its level.

## Where it stands

Sequencer bench, schematic, least margin from a select's 90 % point to its window (P0, P90, P180,
P270) and the least bank-boundary gap at 50 %:

| Corner | Select margin (ps) | Bank-boundary gap (ps) |
|---|---|---|
| tt | 282, 278, 273, 275 | 38 |
| ss_cold | 109, 99, 90, 98 | 59 |
| ss_hot | 93, 85, 76, 84 | 61 |
| ff_cold | 389, 387, 383, 383 | 26 |

The slow corners are still short of 100 ps, in every case at units 0 and 4, and the lagging paths
most, because their FREE3 and FREE7 also drive the EV gates. The step from state 7 is the slowest:
N3 rises through the flop's PMOS about 55 ps later than it falls at ss_hot. The next step would be a
flop copy of the last bit for the bank boundary alone, or EV decoded from its own copy of FREE.
