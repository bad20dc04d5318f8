# 3.2 GHz rejection at the slow corners after the second array cut

The first .ci/run of the second array cut (tones bench, schematic) gave rej_3g2_db = 18.78 dB at ss_hot and
18.94 dB at ss_cold against the 20 dB row, with 29.15 dB at tt and ff_cold and 24.16 to 32.30 dB over the
mismatch samples. The first cut met the row at every corner (20.64 dB at ss_hot), so this is a regression.
The row stays open at 18.78 dB. The cause is the bank handover timing, which is shared with the 2.6 GHz row
(doc/notes/reject-2g6-tt.md), and no timing tried so far holds both rows at ss_hot.

## It is not a drift

At ss_hot the two phase-reversed 3.2 GHz responses are nearly the same vector (r0 = (-0.74, -0.42) mV and
r90 = (-0.72, -0.46) mV). We first read that as an output drifting through the four segments, but P90's
window starts 312.5 ps after P0's, which is exactly one 3.2 GHz period, so the I and Q paths see a 3.2 GHz
tone at the same phase and a real leak gives two nearly equal vectors. The kept samples also reverse
exactly with the tone. On I they are -0.74, +0.74, -0.70 and +0.73 mV for 0, 180, 90 and 270 degrees, and
a drift between segments would not cancel in s0 + s180 and s90 + s270. VREF moved by 1 mV over the whole
run.

What does move is the charge on the coupling capacitors. In the 3.2 GHz segments the banks of one array
input take 10 to 29 fC a frame more or less than the Gm gives over that frame, so the differential drain
level steps by a few mV with the tone's phase and has not settled by the end of a 10 ns segment. That part
reverses with the tone too, so it is part of the measured response, and it did not set this miss: attempt
2 below read 34.90 dB with it still present. Whether a steady 3.2 GHz blocker reads differently from the
10 ns segments has not been measured, so the measurement is left as it is.

## Cause

We put a 0 V source in series with every BANK and PHASE switch of a copy of the tones deck and integrated
the charge that reaches a path's banks in each of its four windows (w0 to w3) and in the opposite path's
window after each of them (o0 to o3). At ss_hot the first window and the handover carry the leak:

| P0 banks, 3.2 GHz, ss_hot (fC) | w0 | w1 | w2 | w3 | o3 (handover) |
|---|---|---|---|---|---|
| as built | 11.1 | 2.6 | 0.9 | 0.4 | 7.0 |

The arriving bank joined the array input 155 to 225 ps after its own first window had started. The bank
line is decoded from the counter, which steps on the opposite phase's rising edge, so the arrival waits
for a TSPC flop, the bank NOR, two inverters and the break-before-make gap: 517 to 553 ps from the end of
the last window to the leaving edge and another 329 to 368 ps to the arrival at ss_hot. The first part of
the window then charges the input node alone and reaches the bank late, which breaks the window's
two-cycle null. At tt the arrival came 77 to 121 ps before the window, and the row was met.

## Attempts

Every run is the tones bench on the schematic, with the probes above, run folder under /tmp/r1. The table
of doc/notes/reject-2g6-tt.md lists the same attempts with both rows. Here are the 3.2 GHz figures and
where the arrival fell at ss_hot.

| Attempt | Change in cells/tomquad_sequencer.sp | Arrival at ss_hot | ss_hot rej_3g2 | tt rej_3g2 | Runs |
|---|---|---|---|---|---|
| 0 | none | 155 to 225 ps late | 18.78 | 29.15 | p2_ss_hot, p1_tt |
| 1 | faster bank line stages | 42 to 76 ps late | 22.66 | 28.48 | c1_ss_hot, c1_tt |
| 2 | a copy of the counter's last flop at twice the size for the bank lines, larger stages | 6 to 33 ps early | 34.90 | 27.79 | c3_ss_hot, c3_tt |
| 3 | attempt 2 with an early release of the leaving bank from a flop on the own phase | 47 to 68 ps early | 24.73 | 33.06 | c5_ss_hot, c5_tt |

Every one of them that met this row at ss_hot lost the 2.6 GHz row there (15.31, 11.47 and 11.83 dB), because
the arrival sat near the edge of the window. The sequencer was left as built, and ss_cold and ff_cold were
not run with any of the attempts.

## On the extracted array

With the array drawn, its select and bank lines carry several times the wire the schematic assumed, and
the handover comes later still at the slow corners. The .ci/run on ff34bbf (extracted array, sequencer as
above) gave 11.56 dB at ss_hot, 11.98 dB at ss_cold, 33.39 dB at tt and 30.99 dB at ff_cold. A fourth
attempt, stronger flops and select drivers, is in doc/notes/sequencer-drawn-lines.md: it gave 18.55 dB at
ss_hot but 12.56 dB at ff_cold and 16.60 mW, and was taken back.

## Fix: bank lines released by the phase edges

The bank lines are now decided one state ahead and released by the phase edges (cells/tomquad_sequencer.sp,
commit 0489928). Two latches open during a path's own window hold the value that the counter's last bit takes
at the next step, so the leaving bank's line falls two gates after the own phase's falling edge, with no flop
in the way. The arriving bank's line waits for the counter flop itself, and that flop's delay is the gap
before the leaving bank's plates are parked. The readout decode and its NBANK gating are unchanged.

The sequencer bench (schematic, runs in /tmp/s11) gives the handover against the windows:

| Corner | Leaving edge after the own last window | Arrival before the own next window |
|---|---|---|
| tt, as built before | 288 to 414 ps | 21 to 170 ps |
| tt, phase-edge release | 158 to 179 ps | 327 to 424 ps |
| ss_hot, as built before | 440 to 642 ps | 76 to 313 ps late |
| ss_hot, phase-edge release | 243 to 277 ps | 162 to 318 ps |

The 3.2 GHz row is now met with margin at every corner (tones bench, --samples 0, signoff sim before the
commit): 32.44 dB at tt, 29.80 dB at ss_hot, 27.79 dB at ss_cold and 34.43 dB at ff_cold on the schematic
array, and 32.08, 23.70, 24.68 and 33.58 dB on the extracted array (signoff/tomquad_array.toml's tones
bench, with the strobe latch below). The strobe is now passed by a latch at the P270 edge, so its two rising
edges in a frame come through the same devices; it had been 219 ps early on alternate frames at tt. That
latch alone left the rejection where it was (12.80 and 32.46 dB at tt against 12.62 and 32.44 dB).
