# Follower noise

Each output is a PMOS source follower (M1, bulk on source) with a PMOS current source (M2) from VDD,
mirrored from PBIAS and loaded by the next stage's 2 pF. The noise bench integrates the followers' whole-band
output noise on OIP - OIN, and f_buf was the largest term of the estimate (43.8 of F = 67.8 at tt,
18.31 dB against 18 dB). This note records where that noise came from and why the follower was widened.

## Where the noise comes from

We ran the follower part of the noise bench on its own (scratch deck, tt, schematic) and listed each
device's share. The figures below are per follower, in V^2 on OIP - OIN, integrated from 1 kHz to 20 GHz.
The sources are correlated (drain and induced gate noise), so they do not add up to the total.

| Source | M1 (follower) | M2 (current source) |
|---|---|---|
| drain thermal | 1.95e-9 | 1.85e-9 |
| flicker | 0.93e-9 | 0.06e-9 |
| induced gate | 0.49e-9 | 0.62e-9 |

The total without the bench's bias resistors was 10.5e-9 V^2. The mirror (XMREFN, XMREFP and the PBIAS
line) puts under 1e-24 V^2 on OIP - OIN, because PBIAS is common to both followers of a pair and its noise
cancels in the difference. Filtering PBIAS would therefore not help the noise.

The follower's own thermal term is roughly kT/C and does not move with its gm. The current source's
noise current reaches the output through 1/gm of the follower, so its term scales with gm2 / gm1, which
was 5.5 mS over 6.1 mS. The follower (64/0.13 um at 8.9 uA/um) was in moderate inversion, and its small
gate area also gave it the flicker term.

## Headroom

The current source's margin (vds - vdss) must stay at least 0.1 V at ss_hot (1.08 V, 105 C) with the
output 0.12 V above and below its level. The old sizes gave 0.172 V at the quiescent level but only
0.052 V with the output 0.12 V higher, so the old buffer already missed this. Every way of lowering gm2
(degeneration, a longer or narrower M2) spends margin, while a wider follower lowers VSG and gives margin
back.

## Attempts

Scratch follower deck, schematic. Noise at tt as above, the margin at ss_hot with the output 0.12 V above
its level, power of the four followers and the mirror at tt.

| Sizes | Noise | Change | Margin | Power |
|---|---|---|---|---|
| old: M1 64/0.13 um, M2 40 units of 5/0.5 um | 10.51e-9 | | 0.052 V | 2.81 mW |
| M1 128/0.13 um | 8.08e-9 | -23 % | 0.110 V | 2.83 mW |
| M1 192/0.13 um | 7.06e-9 | -33 % | 0.139 V | 2.84 mW |
| M1 256/0.13 um | 6.46e-9 | -39 % | 0.157 V | 2.85 mW |
| M1 128/0.2 um | 9.03e-9 | -14 % | 0.094 V | 2.82 mW |
| M1 256/0.2 um | 7.19e-9 | -32 % | 0.152 V | 2.84 mW |
| M1 256/0.13 um, M2 at L = 1 um | 6.30e-9 | -40 % | 0.112 V | 2.74 mW |
| M1 256/0.13 um, M2 units 2.5/0.5 um | 5.82e-9 | -45 % | 0.113 V | 2.73 mW |
| M1 256/0.13 um, rppd 5/2 um in each M2 source | 5.38e-9 | -49 % | 0.097 V | 2.73 mW |
| M1 256/0.13 um, M2 39 units | 6.43e-9 | -39 % | 0.159 V | 2.78 mW |

The longer follower has less flicker and output conductance but less gm, and lost on noise. Degenerating
M2 or raising its vdss buys another 6 to 10 % of noise for about 45 mV of margin, which leaves the margin
at or under 0.11 V, so we kept M2 as a plain mirror. A wider follower sits lower, so M2 sees more vds
and draws a little more, and one unit fewer brings the power back under the old figure.

## Fix

M1 is 256/0.13 um in 64 fingers (2.2 uA/um, gm 9.7 mS at tt) and M2 is 39 units of 5/0.5 um (0.56 mA at
tt). The output sits at 0.57 V at tt and 0.58 V at ss_hot, about 0.1 V lower than before.

The cost is the gate load on the share node. The input capacitance at 100 MHz rises from 31 fF to 111 fF
against the 6 pF of two banks, about 1.3 % of the shared charge, while the follower's own gain rises from
0.933 to 0.945.

| Corner | Output level | Margin at level - 0.12 / level / level + 0.12 V | Power |
|---|---|---|---|
| tt | 0.569 V | 0.558 / 0.438 / 0.319 V | 2.78 mW |
| ss_hot | 0.581 V | 0.398 / 0.279 / 0.159 V | 2.27 mW |
| ss_cold | 0.658 V | 0.385 / 0.265 / 0.145 V | 2.12 mW |
| ff_cold | 0.552 V | 0.720 / 0.600 / 0.480 V | 3.40 mW |

Settling was taken from a scratch deck that steps the share node by 0.12 V (50 ps edges) with the bench's
6 pF and 2 pF. The error 1 ns after a rising output step of 0.11 V fell from 9.3 to 3.8 mV at tt and from
16.4 to 8.9 mV at ss_hot, and 1 % settling from 1.88 to 1.36 ns at tt and from 2.33 to 1.74 ns at ss_hot.
A falling step, which M1 drives, settles faster (1 % in 0.99 ns at tt and 1.29 ns at ss_hot).

## Noise bench

`signoff sim signoff/tomquad.toml noise --corner tt`, extracted array with the other blocks as schematics.

| Sizes | f_term | f_gm | f_ktc | f_buf | gain to XIP - XIN | gain to OIP - OIN | estimate |
|---|---|---|---|---|---|---|---|
| old | 0.61 | 13.5 | 8.87 | 43.8 | -0.27 dB | -0.88 dB | 18.31 dB |
| new | 0.61 | 13.5 | 9.07 | 28.5 | -0.37 dB | -0.85 dB | 17.22 dB |

f_buf falls by 35 %, a little less than the 39 % of the followers alone, because the bench's bias
resistors leave their body noise in the sum (13 % of it now). The wider gates cost 0.1 dB of gain to
XIP - XIN, which raises f_ktc by 2 %, and the follower's higher gain wins it back at the output.

The compress bench at ss_hot (`signoff sim`, same configuration) meets its row at +0.199 dB and puts the
outputs at 0.560 to 0.606 V at the strobe of the -15 dBm segment. At 0.606 V the scratch deck gives the
current source about 0.25 V of margin.
