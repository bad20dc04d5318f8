# Crosstalk after trim at ss_cold over mismatch

The trim fuses the code at 1.2 V and 27 C, and the monitor sees only the averages of CK and CKB. With the
third cut, one die missed the -18 dB row at ss_cold. `make xtalk-cold` (tests/cases/xtalk_cold.toml, the
trim bench at ss_cold over samples 1 to 13) gave on the circuit of 2f8e9ec:

| Sample | Code | After trim | At code 16 |
|---|---|---|---|
| none | 20 | -23.58 dB | -20.02 dB |
| 1 | 19 | -26.73 dB | -22.19 dB |
| 2 | 19 | -18.18 dB | -53.48 dB |
| 3 | 18 | -30.54 dB | -24.92 dB |
| 4 | 19 | -21.71 dB | -27.66 dB |
| 5 | 18 | -31.49 dB | -23.74 dB |
| 6 | 18 | -18.32 dB | -29.53 dB |
| 7 | 21 | -39.84 dB | -14.74 dB |
| 8 | 18 | -29.88 dB | -25.21 dB |
| 9 | 20 | -23.01 dB | -20.49 dB |
| 10 | 22 | -21.43 dB | -15.95 dB |
| 11 | 20 | -21.97 dB | -21.49 dB |
| 12 | 22 | -30.94 dB | -13.09 dB |
| 13 | 18 | -15.44 dB | -22.35 dB |

## Cause

We took the phase generator and monitor alone (ss models, 0.25 pF on each phase line), set the code, and
read the centre of each phase's high time at VDD/2. The quadrature error is the distance of the Q windows'
mean centre from a quarter period after the I windows' mean centre, and its sine at 2.4 GHz is the
crosstalk. These runs are private ngspice decks, not benches of the project. For sample 13 at its trim code
(18) they give 5.2 ps at 1.2 V and 27 C and 12.6 ps (-14.5 dB) at 1.08 V and -40 C, against -15.44 dB
from the chain. Two errors add there.

1. Mismatch that the monitor can't see. Setting one group of devices back to its drawn size and zero
   offset (`alter` on the sample-13 die, 27 C) took 4.1 ps off with the four phase drivers, 0.9 ps with
   the two latches and 0.6 ps with the four data gates. Within the drivers, the first stage gave 2.3 ps
   and the second 1.6 ps, the two wide stages 0.2 ps. At -40 C the divider and drivers gave 8.0 of the
   12.6 ps. The clock path's mismatch moves CK and CKB, which the monitor sees and the trim removes.
2. Drift of the duty with temperature. Without mismatch, the code that centres the monitor at 27 C (19.7)
   leaves +4.2 ps at -40 C and 1.08 V, and +2.7 ps at 105 C and 1.08 V, almost all of it in the CK duty
   itself. The input inverter (2/4 um) drove the 36 um of clock switches at a fanout near nine, and its slow
   edge added 0.5 % of duty at both ends of the temperature range. The duty step of a code also grew from
   0.35 % to 0.46 % at -40 C, which counts against a code that sits four steps above 16.

## Fix and attempts

All figures below are from the phase generator and monitor alone, as above. The drift is the quadrature
error at -40 C and 1.08 V at the code that centres the monitor at 27 C, without mismatch. Resizing a device
with another `ng` redraws its mismatch, so the sample-13 column compares dies that differ in the resized
devices, not one die.

| Attempt | Drift at ss_cold | Sample 13 at ss_cold |
|---|---|---|
| as built before | +4.24 ps | 13.07 ps |
| restore inverter after the slope node twice as wide | +5.01 ps | |
| input inverter pmos 4 um to 3 um | +4.11 ps | |
| first two phase driver stages twice as wide | | 7.93 ps |
| the same with the data gates twice as wide | | 7.03 ps |
| the same with the latches twice as wide | +4.47 ps | 4.15 ps |
| the same with the input inverter three times as wide (built) | -0.38 ps | 0.58 ps |

The built version has the input inverter at 6/12 um, the latch pass gates and keepers, the data gates and
the first two stages of each phase driver at twice their widths. Its drift is -1.05 ps at ss_hot and
+0.82 ps at ff_cold (+2.66 and +0.77 ps before), and the code that centres the monitor at 27 C is 16.6 at
ss, 16.8 at tt and 14.5 at ff, against 19.7 at ss and 16.9 at ff before. Over seeds 1 to 12 and 14 to 16 the error at the
centred code is -0.71 ps mean and 1.56 ps sigma at 27 C, and -1.11 ps mean and 1.79 ps sigma at ss_cold,
4.83 ps at worst (seed 16). In that die the first driver stage still gives 2.1 ps of it. The phase
generator bench (signoff sim at tt and ss_cold, on both versions) gives 6.01 mW at tt against 5.58 mW,
and edges of 36.5 ps at ss_cold against 38.8 ps.

## Result

`make xtalk-cold` on the built phase generator (49 minutes on eight cores, with a few short block runs
beside it) meets the row in every sample, at -23.72 dB at worst:

| Sample | Code | After trim | At code 16 |
|---|---|---|---|
| none | 16 | -32.20 dB | -31.20 dB |
| 1 | 16 | -34.84 dB | -36.64 dB |
| 2 | 16 | -33.07 dB | -31.50 dB |
| 3 | 16 | -35.01 dB | -33.70 dB |
| 4 | 16 | -26.26 dB | -27.32 dB |
| 5 | 15 | -31.68 dB | -22.74 dB |
| 6 | 17 | -24.21 dB | -20.36 dB |
| 7 | 18 | -37.23 dB | -23.52 dB |
| 8 | 16 | -45.33 dB | -40.58 dB |
| 9 | 17 | -35.61 dB | -25.89 dB |
| 10 | 20 | -25.07 dB | -20.38 dB |
| 11 | 16 | -23.72 dB | -23.33 dB |
| 12 | 19 | -34.81 dB | -17.68 dB |
| 13 | 16 | -24.73 dB | -25.17 dB |

Samples 6, 11 and 13 stay above the -25 dB goal. The first driver stage is the largest term that is left.
We did not try it larger, because it loads the latch node, whose speed at ss_hot set the driver's first
size (doc/notes/phasegen-latch-speed.md).
