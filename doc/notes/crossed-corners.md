# Crossed corners

The locked corners pair slow transistors with slow passives and fast with fast. The block benches were run
once, outside CI, at five crossings (`signoff sim tests/cases/crossed.toml gm cmfb array phasegen monitor
sequencer --corner ...`, schematic, on the commit that brought the second array cut): ss at -40 C and
1.32 V, ff at 105 C and 1.08 V, ss at 1.08 V with fast passives at 105 C and at -40 C, and ff at 1.32 V and
-40 C with slow passives.

| Crossing | CMFB margin | Gm NMOS saturation margin | G | Array series path, VREF to +0.15 V | VREF | Divider start and period | Phase edges | Bank handover gap |
|---|---|---|---|---|---|---|---|---|
| ss_cold_high | 79 deg | 356 mV | 3.48 mS | 70 to 78 ohm | 0.118 V | right, 1250 ps | 25 to 27 ps | 202 ps |
| ff_hot_low | 110 deg | 67 mV | 3.31 mS | 114 to 126 ohm | 0.105 V | right, 1250 ps | 32 to 33 ps | 212 ps |
| ss_hot_fast_passives | 119 deg | 104 mV | 3.19 mS | 125 to 146 ohm | 0.096 V | right, 1250 ps | 42 to 44 ps | 328 ps |
| ss_cold_fast_passives | 102 deg | 248 mV | 3.65 mS | 102 to 126 ohm | 0.087 V | right, 1250 ps | 38 to 39 ps | 327 ps |
| ff_cold_slow_passives | 74 deg | 315 mV | 3.57 mS | 69 to 75 ohm | 0.128 V | right, 1250 ps | 20 to 22 ps | 143 ps |

Every block works at every crossing, and the CMFB row holds (74 degrees at worst). The monitor decides in
the same order of duty as at the locked corners. Two block targets are missed, as they are at the locked slow
corners: the phase edges reach 44 ps against 20 to 40 ps with slow transistors and fast passives, and C_p
stays near 0.97 pF. VREF follows the passives by about 20 mV either way, which moves only the array's level.
Nothing failed, so no crossing was added as a row.

## Sequencer with the bank lines released by the phase edges

The sequencer bench was rerun at the five crossings with the sequencer of commit 0489928 (`signoff sim
tests/cases/crossed.toml sequencer --corner ...`, schematic). It works at every crossing: the park gap is
66 ps at least (ff_cold_slow_passives) and EV starts at least 68 ps after the lagging bank leaves, the strobe
rises at least 344 ps before a reset, and in the two crossings that were also probed against the windows
(ff_hot_low and ss_hot_fast_passives) each bank hands over once a frame, the arriving bank joins 121 to
384 ps before its own first window, and the strobe comes every 5.000 ns. The dynamic latch nodes hold their
level through the opposite window at 105 C. Nothing failed, so no crossing was added as a row.
