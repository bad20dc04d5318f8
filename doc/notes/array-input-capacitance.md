# Array input capacitance above its budget

The plan budgets C_p = 0.5 pF on each array input, counting the Gm drain behind the coupling capacitor.
The array bench measures C_p as the voltage step that a 50 fC charge step into the drain makes on the
input, with bank A of both paths on the input between windows:

| Corner | C_p, pF | Array side, pF | Drain level, V |
|---|---|---|---|
| tt | 0.97 | 0.70 | 0.44 |
| ss_cold | 1.44 | 0.74 | 0.16 |
| ss_hot | 1.06 | 0.72 | 0.31 |
| ff_cold | 0.96 | 0.69 | 0.51 |

(`signoff sim signoff/tomquad.toml array --corner X`, BANK 30 um, SEL and PHASE 20 um.) Both parts are
over. The drain side is about 0.27 pF at tt rather than 0.135 pF, and 0.7 pF at ss_cold, where the drain
sits at 0.16 V and the NMOS input devices are in triode. The array side is twice the estimate. In trials at
tt, every plate switch shrunk to 1 um took 0.28 pF off, so that much is the selected unit's BP node (four
SEL junctions and the PHASE junction) and the floating plates. BANK shrunk to 2 um took 0.35 pF off, which
counts the BANK junctions and the top nodes behind them. Turning the SEL or BANK devices round changed
nothing. RST at 20 um or EV at 10 um saved only 20 fF and 10 fF, and would miss the residue and share-time
targets.

Narrower path switches trade badly. SEL and PHASE at 15 um took 0.056 pF off but raised the series path
from 103 to 127 ohm at ss_cold, and BANK at 40 um added 0.05 pF for 8 ohm less. The sizes stay at the
plan's first values. This row stays open, and the levers left are the drain level at ss_cold and the
layout of the BP nodes. The first bench cut read C_p with the drains still recovering from the start-up
(0.27 V at tt, 0.14 V at ss_cold), and the bench now waits 25 ns for them.

## Third cut

This note is overturned by the third cut (doc/array.md). The array input no longer carries the banks: it
holds the Gm drain behind C_c, two window switches and a short stub. The array bench, on the schematic with
wire estimates set to the extracted wiring, reads C_A = 0.22 pF at tt and ss_cold (0.217 to 0.232 pF over
the four corners) against the 0.35 pF aim, 0.18 of it the drain side behind C_c. The drawn input stub
extracts at 20.3 fF against its 20 fF estimate, so the extracted array carries the same within about 1 fF;
the bench itself runs on the schematic, because its series-path part instantiates one path side alone.
