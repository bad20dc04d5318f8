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

## Third cut of the array and sequencer

Every block bench was rerun once at the five crossings on the third cut (`signoff sim tests/cases/crossed.toml
gm cmfb phasegen monitor sequencer --corner ...`, and the array bench through a copy of
tests/cases/crossed.toml that names the array's schematic, since the array bench needs it). The Gm is the
degenerated inverter-half Gm, the followers the wide ones.

| Crossing | CMFB margin | Gm least margin | G | Array series path at +0.15 V | C_A | VREF | Phase edges | Select margin | Select overlap inside a bank | Bank-boundary gap | EV after last select | Reset to next window |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high | 68 deg | 332 mV | 3.89 mS | 84 ohm | 0.223 pF | 0.118 V | 25 to 27 ps | 309 ps | 182 ps | 33 ps | 142 ps | 885 ps |
| ff_hot_low | 82 deg | 150 mV | 3.41 mS | 132 ohm | 0.223 pF | 0.105 V | 32 to 33 ps | 270 ps | 168 ps | 42 ps | 174 ps | 855 ps |
| ss_hot_fast_passives | 83 deg | 165 mV | 3.15 mS | 172 ohm | 0.222 pF | 0.096 V | 42 to 44 ps | 97 ps | 275 ps | 60 ps | 247 ps | 654 ps |
| ss_cold_fast_passives | 74 deg | 225 mV | 3.72 mS | 163 ohm | 0.227 pF | 0.087 V | 38 to 39 ps | 108 ps | 284 ps | 57 ps | 242 ps | 660 ps |
| ff_cold_slow_passives | 67 deg | 316 mV | 4.14 mS | 74 ohm | 0.223 pF | 0.128 V | 20 to 22 ps | 391 ps | 127 ps | 26 ps | 111 ps | 986 ps |

Every block works at every crossing: the divider starts right with a 1250 ps period, every window has
exactly one unit on its path node when it opens and closes, no edge is missing, CLEAR opens 661 to 707 ps
before the next share, the strobe falls in the share states, and the monitor decides in the same order of
duty as at the locked corners. The CMFB row holds (67 degrees at worst). The Gm's least saturation margin
stays above 0.15 V with the drain 0.155 V off VCMA. The targets missed here are missed at the locked slow
corners too: the select margin is 97 ps with slow transistors and fast passives against the 100 ps aim, the
selects of a bank overlap (doc/notes/bank-alternation.md), and the phase edges reach 44 ps. Nothing failed,
so no crossing was added as a row.

## Phase generator with the wider input inverter and divider

The phase generator and monitor benches were rerun at the five crossings with the phase generator of
doc/notes/xtalk-cold-mismatch.md (`signoff sim tests/cases/crossed.toml phasegen monitor --corner ...`,
schematic). At every crossing the divider resets and starts right with a 1250 ps period, with the estimated
wire and with twice that wire.

| Crossing | Phase edges | With twice the wire | CK edge | Quadrature skew at code 16 | Power |
|---|---|---|---|---|---|
| ss_cold_high | 24.2 to 24.9 ps | 26.9 ps | 43.9 ps | 0.8 ps | 7.08 mW |
| ff_hot_low | 29.9 to 30.7 ps | 33.0 ps | 52.9 ps | 2.4 ps | 5.11 mW |
| ss_hot_fast_passives | 40.1 to 40.4 ps | 44.6 ps | 73.2 ps | -10.3 ps | 4.63 mW |
| ss_cold_fast_passives | 35.8 to 36.5 ps | 40.7 ps | 65.7 ps | -10.5 ps | 4.63 mW |
| ff_cold_slow_passives | 19.1 to 20.1 ps | 21.4 ps | 34.5 ps | 6.0 ps | 7.68 mW |

The skew at code 16 is what the trim removes. The phase edges still pass 40 ps with slow transistors and
fast passives, as at ss_hot. The monitor decides in the same order of duty as at the locked corners. Nothing
failed, so no crossing was added as a row.
