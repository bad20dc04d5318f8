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
