# 2.6 GHz rejection at tt after the second array cut

The first .ci/run of the second array cut (tones bench, schematic) gave rej_2g6_db = 12.67 dB at tt against
the 20 dB row, and 12.64 to 13.03 dB over the five mismatch samples, while ss_cold gave 21.75 dB, ss_hot
23.29 dB and ff_cold 23.49 dB. The first cut had 30.4 dB at tt. The 2.6 GHz response at tt is clean and
reverses with the tone's phase, so it is a real leak of the circuit and not of the measurement. The row
stays open at 12.67 dB, because no sequencer timing tried so far holds it at tt and ss_hot together.

The 2.6 GHz tone folds to 200 MHz and turns 90 degrees from one window of a path to the next, so its null
needs the four windows of a bank to be weighed alike. The second review (B4) named three handover terms
that weigh the first and last window of a bank differently: the leaving bank takes a point sample of the
array input, the floating units' plate parasitics take part of the input's last step, and the arriving
bank brings its top node at VREF. All three land in the opposite path's window.

## Where the leak sits

We put a 0 V source in series with every BANK and PHASE switch of a copy of the tones deck and integrated
the charge that reaches a path's banks in each of its four windows (w0 to w3) and in the opposite path's
window after each of them (o0 to o3). At tt the P0 banks summed to 1.4 fC of 2.6 GHz response and the P180
banks to 9.9 fC, against about 75 fC for the wanted tone. The P180 excess sits in its last window, during
which the P0 banks hand over, and in the P0 window during which the P180 banks hand over:

| P180 banks, 2.6 GHz, tt (fC) | w0 | w1 | w2 | w3 | o0 | o1 | o2 | o3 |
|---|---|---|---|---|---|---|---|---|
| as built | 20.6 | 20.8 | 21.2 | 23.1 | 14.8 | 12.8 | 12.9 | 9.0 |

The bank line is decoded from the counter, which steps on the opposite phase's rising edge, and a TSPC
flop, the bank NOR and two inverters follow. The handover times against the windows, from the same runs,
are:

| Corner | Leaving edge after the own last window ends | Gap to the arriving edge | Arrival against the own next window |
|---|---|---|---|
| tt | 337 to 358 ps | 213 to 238 ps | 77 to 121 ps before |
| ss_hot | 517 to 553 ps | 329 to 368 ps | 155 to 225 ps after |

So the figure follows the handover timing alone, as the attempts below show with nothing else changed. At
tt a bank that leaves 217 to 243 ps after its last window gives 20.1 to 23.9 dB, 281 to 293 ps gives 17.2 dB,
315 to 327 ps gives 14.8 dB and 337 to 358 ps gives 12.7 dB. An arrival within about 70 ps of the own
window's start is as bad (11.5 to 11.8 dB at ss_hot in attempts 3 and 5), and an arrival inside the window
keeps the 2.6 GHz figure but loses the 3.2 GHz null (doc/notes/reject-3g2-slow.md). The row needs the
leaving edge early in the opposite window and the arrival at least about 200 ps ahead of the own window at
every corner. With the break-before-make gap that PARK needs (PARK of a bank is the other bank's BANK line),
this did not fit at ss_hot: the gap there stayed at 290 to 370 ps however the stage was sized.

## Attempts

Every run is the tones bench on the schematic, with the probes above, run folder under /tmp/r1. Only
cells/tomquad_sequencer.sp was changed, and every change was taken back.

| Attempt | Change | tt rej_2g6 | tt rej_3g2 | ss_hot rej_2g6 | ss_hot rej_3g2 | Runs |
|---|---|---|---|---|---|---|
| 0 | none | 12.67 | 29.15 | 23.28 | 18.78 | p1_tt, p2_ss_hot |
| 1 | faster bank lines: NOR 6/3 um, middle inverter 8/4 um, driver 24/12 um | 14.83 | 28.48 | 15.31 | 22.66 | c1_tt, c1_ss_hot |
| 2 | release of the leaving bank decoded from the pair's other counter and the own phase | 23.08 | 33.17 | 16.68 | 16.21 | c2_tt, c2_ss_hot |
| 3 | a copy of the counter's last flop at twice the size for the bank lines, NOR 8/4 um, inverters 12/6 and 32/16 um | 17.17 | 27.79 | 11.47 | 34.90 | c3_tt, c3_ss_hot |
| 4 | attempt 3 with the release of attempt 2 taken from fast copies of the other counter's flops | 23.89 | 32.82 | 13.06 | 13.22 | c4_tt, c4_ss_hot |
| 5 | attempt 3 with the release from a flop on the own phase's rising edge and a three-input bank NOR | 20.06 | 33.06 | 11.83 | 24.73 | c5_tt, c5_ss_hot |
| 6 | attempt 5 with the bank NOR at 24/6 um and the middle inverter at 16/8 um | not run | not run | 10.10 | 25.11 | c6_ss_hot |

Attempts 2 and 4 fail at ss_hot for one reason. In their ss_hot runs the lagging counter ran one state later
against the leading one than in the as-built run (its states followed the leading counter's next window), so
a release decoded from it fired a window late, and the P180 banks lost their arrival by about 700 ps.
Attempt 5 takes the release from the own counter alone and is the most robust. It moved the conversion gain
in the tones bench from -2.09 to -3.96 dB at tt and from -7.01 to -3.34 dB at ss_hot. In attempt 6 the wider
NOR loaded its inputs more than it gained, and the gap grew.

## Next

A BANK switch gated by its own path's window would keep every bank off the array input during the
opposite path's windows, which is where all of the leak above sits, but it changes the array's ports and
puts the BANK gate into the window timing (the reason the review did not take it). A separate PARK line for
each bank would allow a shorter or overlapping handover, since the gap only exists to park a bank after it
has left. Both need a change of the array's topology.

## On the extracted array

The .ci/run on ff34bbf (extracted array, sequencer as built) gave 12.25 dB at tt, 12.08 to 12.62 dB over
the five samples, 7.92 dB at ss_hot, 11.93 dB at ss_cold and 24.65 dB at ff_cold. The slow corners lost
most, because the drawn lines make the bank arrival later there (doc/notes/sequencer-drawn-lines.md).

## Bank lines released by the phase edges

With the bank lines released by the phase edges (doc/notes/reject-3g2-slow.md, commit 0489928) the handover
at tt moved to where the attempts above found the best figures: the leaving bank goes 158 to 179 ps after
its own last window, and the arriving bank joins 327 to 424 ps before its own first window. The 2.6 GHz row
did not follow. Tones bench, schematic array, --samples 0, signoff sim runs in /tmp/s11 (rej_2g6 and rej_3g2
in dB):

| Attempt | Change | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| 7 | bank lines released by the phase edges | 12.62 / 32.44 | 20.38 / 29.80 | 23.88 / 27.79 | 10.88 / 34.43 |
| 8 | attempt 7 with the strobe passed by a latch at the P270 edge (committed) | 12.80 / 32.46 | not run | not run | 10.92 / 34.60 |
| 9 | attempt 8 with the arrival passed by a latch at the quadrature edge, 145 to 161 ps before the own window at tt | 13.15 / 33.03 | 23.53 / 31.12 | not run | 11.08 / 34.45 |

So at tt the figure stays near 12.7 dB whether the leaving edge comes at 160 or 400 ps and the arrival at
20 or 420 ps before the window, and ff_cold, which gave 23.49 dB with the old sequencer, now gives 10.9 dB.
The leak of the fast corners therefore does not follow the handover timing, and the explanation above,
which rested on the attempts' tt figures, does not hold for this sequencer. Attempt 9 put the arrival
within 69 ps of the window at ss_hot (and 11 ps inside it for one bank), so it was not kept for the
extracted array. The row stays open at 12.62 dB at tt and 10.88 dB at ff_cold.

## Where the leak of the fast corners sits

We probed copies of the tones deck (schematic, sequencer of commit 0489928) with 0 V sources in series
with every BANK, PHASE and EV switch and with the coupling capacitors, on a stimulus of fc and the four
2.6 GHz phases, and took each window's unit charge of 2.6 GHz response (0 minus 180 and 90 minus 270
degrees, P side minus N side), each window turned by its 90 degrees so that equal weights read alike:

| Corner | Bank | w0 | w1 | w2 | w3 |
|---|---|---|---|---|---|
| tt | P0 B | 14.4 fC at 4 deg | 17.2 fC at 4 deg | 18.0 fC at 5 deg | 19.5 fC at -12 deg |
| tt | P180 B | 18.8 fC at 10 deg | 17.4 fC at 7 deg | 18.7 fC at 5 deg | 17.6 fC at -24 deg |
| ff_cold | P0 B | 17.5 fC at 1 deg | 19.0 fC at 3 deg | 18.6 fC at 3 deg | 20.4 fC at -7 deg |
| ff_cold | P180 B | 19.9 fC at 14 deg | 18.8 fC at 3 deg | 18.6 fC at 4 deg | 22.3 fC at -19 deg |

Two terms weigh one window of a bank unlike the other three. The first is select overlap. Units 3 and 4
take Q2 and Q0 straight from the flops while units 6 and 7 go through a NOR and an inverter, so at some
steps the next select rises 118 to 148 ps before the last one falls at tt (81 to 103 ps at ff_cold), and two
switched plates are joined through the floating BP. With every select an exact decode, windows 1 to 3 of
P0 agreed within 2 %. The second term is the handover itself. The leading path (P0, P90) changes banks
inside the lagging path's last window, and the lagging path changes banks inside the leading path's first
window. The arriving bank brings 0.15 to 0.2 pF at VREF (its top node, the floating plates' parasitics
and the BANK channel) onto an input that carries the other path's integrating charge and a 2.6 GHz swing of
21 to 34 mV, and the leaving bank keeps a point sample of it. P0's first window loses 22 % of its unit
charge and P180's last window 15 %. These are point samples of an RF voltage, so their phase moves by
0.94 degrees per ps of handover time. At tt and ff_cold the P0 and P180 terms come within 7 to 15 degrees
of adding in the I output (19 to 25 fC against 90 to 100 fC wanted), and at ss_cold they are 103 degrees
apart and half as large (6.3 fC against 113 fC). That is why the figure no longer follows the handover
time, and why no gate delay holds it over the corners.

The Gm and the coupling capacitors were ruled out (the charge through C_c is even within 2 % in every
window at tt), as was the EV start after the lagging bank leaves (under 0.7 fC passes a BANK switch later
than 100 ps after its line falls), and every window in a frame has the same start within 0.2 ps and the
same width within 0.4 ps.

Attempt 10 made every select an exact two-bit decode with 4/2 um NORs, the complements from small
inverters on Q so that the next select cannot rise before the last one falls. It gave 13.79 dB at tt and
an estimated 13.99 dB at ff_cold, but 13.72 dB at ss_hot (rej_3g2 21.85 dB), because the extra gates on Q3
and N3 delayed every arrival by 37 to 58 ps there. It was not kept.

## Next

The handover term needs the handover out of the other path's windows, which is a change of the array's
topology: a BANK switch closed only during its own path's windows, with its own PARK line for each bank
(so far PARK is the other bank's BANK line), or unit selection on the top plate, so that each unit's
parasitic is sampled at the end of its own window. Both need the one review that an architecture change
gets, and the per-window BANK lines would cost about 0.5 mW by estimate. The exact select decode should
come with it, with the bank lines on their own copies of Q3 and N3.

## Third cut

The topology change named above was built as the third cut: one window switch a path side at the coupling
capacitor, units selected on their upper plates, nothing else on the array input. With the chain on the
extracted third cut, the tones bench at tt reads 30.01 dB, and 30.09 to 30.70 dB over the five mismatch
samples (signoff sim signoff/tomquad.toml tones --corner tt, before the sign-off run); the README gives every
corner.
