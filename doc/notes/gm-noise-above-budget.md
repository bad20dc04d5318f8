# Gm noise above its budget

With the first-cut Gm (R_T = 6 kohm, drains at VCMA = VDD/2), the .noise part of the noise bench gave f_term
= 1.03 and f_gm = 62.6 at tt, so 1 + f_term + f_gm alone was 18.1 dB against the 18 dB row and left nothing
for kT/C and the followers. We aimed for 1 + f_term + f_gm of about 30 (14.8 dB) at tt. The Gm now reaches
26.9 (14.3 dB) at the same current.

## How the figures were taken

Every noise figure here comes from a scratch copy of the .noise part of benches/noise.sp, run alone: the Gm
with tomquad_bias, the 100 ohm source and the L-match, one cap_cmim unit on each output and no ideal hold,
21 points from 2.3 to 2.5 GHz. f_term is the termination and match noise over the source's, and f_gm is 11
times the rest over the source's, as in the bench. VCMA was forced to VDD/2 by an ideal source in these runs,
because tomquad_bias then set 0.36 VDD; it is back at VDD/2 now. The gm and cmfb figures come from copies of
benches/gm.sp and benches/cmfb.sp with the same change.

## Where the noise came from

The breakdown of the first cut, with the match retuned to the chip's real input (attempt 1 below), is in
parts of f_gm:

| Source | Part of f_gm |
|---|---|
| PMOS inputs, I halves (XPAI, XPBI) | 20.2 |
| NMOS inputs, I halves | 10.0 |
| tails (PMOS 4.7, NMOS 2.3) | 7.0 |
| Q halves of the inputs | 4.4 |
| degeneration (PMOS 2.2, NMOS 1.9) | 4.1 |
| CMFB, sense resistors, gate bias replicas, bias cell | under 0.1 |

Each half device sends more of its own noise to its drain than its share of the signal, because the other
half and the degeneration hold its source. Only the I halves count on IOP - ION, so the input devices make
three quarters of the total. The PMOS inputs at L = 0.25 um had 164 fF of gate each against 51 fF for the
NMOS, at a lower gm, so they set most of the input capacitance (0.20 pF differential). That capacitance sets
the match inductor, and the inductor's loss at Q = 10 sets the resistance that the source sees, so the PMOS
gates cost twice: in their own noise and in a lower source resistance. The tails are differential through
the degeneration, and their drain capacitance shunts it at 2.4 GHz. The bias networks are quiet at RF.

## Attempts

All at tt with the Gm alone drawing 3.09 to 3.17 mA (3.8 mW at 1.2 V). G, r_out C_u and C_p are from the gm
bench with the outputs held.

| # | Change | f_term | f_gm | 1 + f_term + f_gm | G | r_out C_u | C_p |
|---|---|---|---|---|---|---|---|
| 0 | first cut, match as found (S11 -7.5 dB) | 1.03 | 62.6 | 18.1 dB | 2.97 mS | 1.23 ns | 185 fF |
| 1 | same Gm, match retuned to the chip with units on its outputs | 0.65 | 45.8 | 16.8 dB | 2.97 mS | 1.23 ns | 172 fF |
| 2 | one tail per type, fed through two halves of R_deg, so tail noise is common mode | 0.60 | 60.5 | 17.9 dB | 2.59 mS | 1.03 ns | 163 fF |
| 3 | as 1, PMOS inputs at L = 0.13 um, 56 um a half | 0.69 | 27.0 | 14.6 dB | 3.20 mS | 0.93 ns | 146 fF |
| 4 | as 1, PMOS inputs at L = 0.18 um, 80 um a half, R_deg 120 ohm, R_T 20 kohm | 0.61 | 25.3 | 14.3 dB | 3.41 mS | 1.08 ns | 177 fF |

Every attempt after 0 has its match retuned. Attempt 4 is the one in cells/tomquad_gm.sp, and attempt 3 was
dropped for its r_out. C_p depends on the match, because the gate-drain capacitance sees the source through
the gate. The first cut gives 0.17 pF with a fitting match.

Attempt 2 lost G because the source nodes no longer see the tails' drain capacitance, so the full
degeneration acts at 2.4 GHz. With the PMOS of attempt 4 and R_deg lowered to 70 ohm it gave 13.6 dB, but
the DC drop in the two halves took the NMOS inputs out of saturation at ss_hot (-49 mV with the drains 0.1 V
under VCMA), so it was not kept.

In attempt 4 the input capacitance fell to 0.15 pF, the match inductor rose from 10.2 to 12.4 nH and its
loss from 1.55 to 1.89 kohm, and the source now sees about 1 kohm against 0.76 kohm. The breakdown at tt is
now: PMOS I halves 11.0, NMOS I halves 6.4, tails 3.1, degeneration 2.4, Q halves 2.4.

## Common-mode loop

With the drains at VDD/2 the CMFB left them 56 mV under VCMA at ss_hot, which would eat most of the 52 mV
NMOS margin in the chain. At ss the CMFB pair's sources sit near 0.13 V, so the pair tail's cascode had
40 mV across it and the tail lost a fifth of its current, and the CMO diode lost its share of that. The pair tail now has
no cascode. The imbalance at ss_hot went from -4.1 to -2.5 %, the drain error from -56 to -30 mV, and ff_cold
moved from +0.3 to +1.8 %.

## Final figures by corner

Scratch runs with VCMA at VDD/2. The drain error is the cmfb bench's common-mode level against VCMA.

| Corner | 1 + f_term + f_gm | G | r_out C_u | C_p | NMOS / PMOS sat. margin | G at -15 dBm | S11 | CMFB margin | Imbalance | Drain error |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 14.3 dB | 3.42 mS | 1.08 ns | 178 fF | 223 / 274 mV | -0.41 dB | -41.8 dB | 92 deg | -0.1 % | -1 mV |
| ss_hot | 14.5 dB | 3.03 mS | 1.02 ns | 157 fF | 52 / 111 mV | -0.38 dB | -15.2 dB | 117 deg | -2.5 % | -30 mV |
| ss_cold | 14.3 dB | 3.45 mS | 1.08 ns | 168 fF | 199 / 260 mV | -0.46 dB | -16.9 dB | 98 deg | -3.7 % | -32 mV |
| ff_cold | 14.5 dB | 3.79 mS | 1.07 ns | 202 fF | 383 / 433 mV | -0.44 dB | -15.3 dB | 77 deg | +1.8 % | +13 mV |

## Open

r_out C_u is about 1.1 ns against 2 ns (it was 1.2 ns with the L = 0.25 um PMOS), the imbalance is up to
3.7 % against 0.5 %, and C_p is 0.16 to 0.20 pF against 0.16 pF, as in the first cut with a fitting match.
The rest of the imbalance is the fixed sink's drain 15 mV under the tails' at ss and the replica PMOS tail,
which works in triode, 4 mV off the real ones. With tomquad_bias as it stands (VCMA at 0.34 to 0.38 VDD)
the signoff gm bench finds the NMOS inputs out of saturation at every corner but ff_cold, and the cmfb
bench finds no margin at ss_hot and ss_cold, as in gm-nmos-headroom-vcma.md.

## The whole estimate

The noise row is the whole of F = 1 + f_term + f_gm + f_ktc + f_buf at tt, with every gain from the noise
bench's own transient of the chain. Three attempts at the row are on record:

| Attempt | What changed | f_term | f_gm | f_ktc | f_buf | Estimate |
|---|---|---|---|---|---|---|
| 1 | first cut (first .ci/run, gains from a formula) | 1.0 | 63.6 | 8.8 | 27.1 | 20.06 dB, 27.8 dB with the measured gain |
| 2 | Gm noise (attempt 4 above), R_T 20 kohm, match retuned | 0.61 | 25.3 | not run | not run | 1 + f_term + f_gm = 14.3 dB |
| 3 | second array cut, PMOS followers, gains from the chain | 0.61 | 25.3 | 36.5 | 205 | 24.29 dB |

(Attempt 3: `signoff sim signoff/tomquad.toml noise --corner tt` on the commit that brought the second array
cut, schematic; the chain's gain from the source EMF was -6.4 dB to XIP - XIN and -7.6 dB to OIP - OIN.)

The followers now dominate. Each PMOS follower with its current source puts about 5.9e-9 V^2 on its 2 pF load
(the follower 3.4e-9, its current source 2.5e-9, in a breakdown run of the buffer alone), against a source
noise of 5.8e-11 V^2 referred through the chain's gain. That gain is about 9 dB under the plan's, mostly
because the array input carries C_p = 0.97 pF against the 0.12 pF that the first plan assumed
(doc/notes/array-input-capacitance.md), so k_p is near 0.28. Even noiseless, a follower's kT/C on 2 pF would
leave f_buf near 70 at this gain. The row therefore needs the conversion gain back, which means a smaller
array input capacitance, before the follower or the Gm is worth more work. The row stays open.

On the extracted array (.ci/run on 0489928) the chain's gain from the source EMF is -9.5 dB to XIP - XIN and
-10.1 dB to OIP - OIN, so f_ktc rises to 74 and f_buf to 368, and the estimate reads 26.71 dB with the same
f_term and f_gm. The drawn input wiring adds to C_p, which is the same cause as above.

## Third cut

With the third cut of the array (gain to XIP - XIN about 8.6 dB higher), the degenerated inverter-half Gm
(f_gm 13.5, doc/notes/gm-inverter-halves.md) and the wider followers (f_buf 28.5, doc/notes/follower-noise.md),
the noise bench at tt gives an estimate of 17.22 dB (f_term 0.61, f_ktc 9.07), which meets the row.
