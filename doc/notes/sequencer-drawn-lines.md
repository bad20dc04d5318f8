# Sequencer timing on the drawn lines

With the array drawn and extracted, the 3.2 GHz rejection of the array's own tones bench
(signoff/tomquad_array.toml) fell to 11.56 dB at ss_hot and 11.99 dB at ss_cold, against 18.78 and 18.94 dB
on the schematic, while tt and ff_cold stayed at 33.32 and 30.96 dB (`signoff run` of that configuration
before .ci/run). The Q output was still slewing by about 20 mV/ns at every other strobe.

A probe of the P270 path at ss_hot (phase, select, bank, EV and strobe lines) showed two causes. The
counter flops drive the select lines directly, and a select line now carries 46 to 75 fF of wire besides
its 60 fF of gates, so unit 1's select rose only 0.16 ns before its window opened. And a TSPC flop's output
falls about 0.2 ns later than it rises at ss_hot, while the strobe's two rising edges, and the bank lines'
two arrivals, come from the two directions of one flop. The strobe therefore comes about 0.35 ns early on
alternate frames, and the arriving bank joins the array input after its first window has opened: 0.20 and
0.45 ns late for banks B and A of P270 on the extracted array, and 0.13 and 0.30 ns on the schematic
(doc/notes/reject-3g2-slow.md measures the same on P0).

## Attempt: stronger flops and select drivers

The flops' output stages and every select driver were made twice as strong, and the strobe and the EV and
RST gates took the flops' own outputs or local copies of them instead of the select lines. The array's
tones bench at ss_hot then gave 18.65 dB. The .ci/run of that version (commit 1609285, stopped once its
power was known) gave 0 sign errors at every corner in qpsk, but 16.60 mW at tt against the 16 mW row, and
its tones bench on the extracted array read:

| Corner | rej_2g6_db | rej_3g2_db |
|---|---|---|
| tt | 12.73 | 25.31 |
| ss_hot | 11.06 | 18.55 |
| ss_cold | 11.38 | 13.85 |
| ff_cold | 9.10 | 12.56 |

So the faster edges moved the handover of the fast corner into a bad place as much as they helped the slow
one, which is the trade that doc/notes/reject-2g6-tt.md found on the schematic, and they cost 1.4 mW. The
sequencer went back to its second cut. The strobe's asymmetry did not change with the stronger flops,
since it comes from the flop's own rise and fall.

## The chain on the extracted array

The .ci/run on ff34bbf ran every bench of signoff/tomquad.toml on the extracted array with the second
cut's sequencer. It gave 0 sign errors at every corner, 15.23 mW at tt, and the rejection figures of
doc/notes/reject-3g2-slow.md and doc/notes/reject-2g6-tt.md, but the crosstalk after trim read -12.38 dB at
ss_hot and -16.24 dB at ss_cold against the -18 dB row, while the untrimmed crosstalk there was -18.56 and
-35.91 dB. The code is found at 1.2 V and 27 C (code 20 at both), and at the slow corners the late
handover, not the clock duty, sets the quadrature error, so the code moves it the wrong way. That run was
stopped there, and the chain's configuration went back to the schematic with its estimated wire loads,
while signoff/tomquad_array.toml keeps the extracted array in every .ci/run.

## Fix

The bank lines are now released by the phase edges (doc/notes/reject-3g2-slow.md): the leaving bank's line
falls two gates after the own phase's falling edge, and the arriving bank waits only for the counter flop,
an OAI gate and the driver. The strobe is passed by a latch at the P270 edge, so it no longer moves with the
flop's rise and fall. The select lines are unchanged. On the extracted array, signoff/tomquad_array.toml's
tones bench gave 32.08 dB at tt, 23.70 dB at ss_hot, 24.68 dB at ss_cold and 33.58 dB at ff_cold (signoff sim
before commit 0489928), and the chain's configuration now runs on the extracted array too.

In the chain on the extracted array (signoff sim of signoff/tomquad.toml before the same commit, --samples 0),
qpsk at tt gave 0 sign errors and 15.45 mW, and the crosstalk after trim read -38.27 dB at tt, -20.05 dB at
ss_hot and -17.99 dB at ss_cold, which misses the -18 dB row by 0.01 dB (doc/notes/xtalk-trim-cold.md).
