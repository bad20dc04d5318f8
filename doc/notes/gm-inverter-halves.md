# Gm headroom at 1.08 V and the inverter halves

The third array cut carries far less capacitance on each array input, so the Gm drains swing about
plus and minus 0.13 V at -15 dBm (ss_hot, C_A 0.43 pF), with about 25 mV of switch injection on top.
We want every Gm device to keep 0.15 V of saturation margin (vds - vdss) with its drain at VCMA and
0.155 V either side of it, at ss_hot and ss_cold.

## Why the stacked pair could not get there

The old Gm stacked a tail and an input device on each side. With the drain 0.155 V from VCMA at 1.08 V,
each side has 0.385 V between its rail and the drain. PSP's vdss at 105 C stays near 0.16 V for the
NMOS and 0.2 V for the PMOS even at 5 uA/um (scratch sweep of single devices at ss_hot), so two devices
would need at least 2 x (0.15 + 0.16) = 0.62 V. No sizing of four stacked devices fits, and the old stack
gave 52 mV (NMOS) and 111 mV (PMOS) with only 0.1 V of swing.

## Design

Each output now has one NMOS and one PMOS with their sources on the rails, driven by the same input
through their own 3 pF coupling capacitors. The I and Q halves no longer share a source, so a Q half's
noise stays off the I outputs, and there are no tails or degeneration resistors to add noise. The
complementary pair is linear to first order in the drain current, so the degeneration is not needed
for compression (the gm bench reads +0.11 dB at ss_hot and +0.17 dB at tt at -15 dBm).

| Device | Size | Bias at tt |
|---|---|---|
| NMOS half (8) | 28/0.3 um, 8 fingers | 0.4 mA, 14 uA/um |
| PMOS half (8) | 56/0.2 um, 16 fingers | 0.4 mA, 7 uA/um |
| coupling capacitors (4) | 3 pF | |

The NMOS gates take VGN from a replica (one finger of a half, 50 uA). The PMOS gates take CMO from the
CMFB, whose diode is one PMOS finger, so the loop sets the PMOS current to the NMOS current at the
drain level that CMS reports.

## Failures on the way

All figures in this section come from scratch copies of the gm bench, apart from those marked as
signoff runs.

1. Imbalance from the pair tail. In the first cut the CMO diode carried two fixed units plus half of the
   CMFB pair tail, and the NMOS replica carried five fixed units. At ss_hot the pair tail sat at 0.19 V
   with vdss at 0.19 V, ran 15 % short, and the held outputs carried -11 % of the NMOS current (-18 % at
   ff_cold). We now return the pair's other half into CMO through a PMOS mirror, so at balance the
   halves cancel and the diode carries the fixed sink alone. The loop gain doubled as well (9 to 12 dB
   before, 20 to 24 dB now).
2. Imbalance from DIBL in the NMOS replica. A diode-connected replica sits at VGN (0.46 to 0.55 V) while
   the halves' drains sit at VCMA (0.54 to 0.66 V), and the short NMOS draws 7 % (tt) to 13 % (ff_cold)
   more at the higher drain. A small amplifier (a pair, a mirror and a one-unit tail) now drives VGN so
   that the replica's drain sits at VCMA. The imbalance is -1.2 to -2.4 % over the corners (gm bench,
   signoff runs). The amplifier's loop, broken at the replica's gate, has 46 to 50 dB of DC gain and
   63 to 76 degrees of phase margin with 4 pF on VGN (scratch .ac runs, all four corners). With 2 pF it
   had 47 degrees at ff_cold.
3. PMOS margin at ss_hot. With PMOS halves of 64/0.25 um at 8 uA/um the PMOS margin at VCMA + 0.155 V was
   0.136 V. At L = 0.2 um and 7 uA/um it is 0.152 V. A wider PMOS (64/0.2 um) gave 0.160 V, but raised
   the drain capacitance to 132 fF and moved the match peak to 2.36 GHz at tt, so it was not kept.
4. Input capacitance against the match. Without degeneration the gates' capacitance is no longer
   bootstrapped by the source, and L = 0.25 um PMOS halves moved the match peak to 2.20 to 2.28 GHz (S11
   -6 to -8 dB). The match (benches/lib/tomquad_match.sp) stays as it is, so the gate area per side was
   kept near the old one. The peak is now at 2.34 to 2.44 GHz and S11 is -12.2 to -18.9 dB.
5. r_out below the devices' own. In a trial sizing (24/0.3 um NMOS, 64/0.18 um PMOS) the halves' gds
   summed to 0.32 mS at tt, but the bench read 2.43 kohm at 100 MHz with 2 pF coupling. The drain feeds
   back to its own gates through the gate-drain capacitance, and at 100 MHz the coupling capacitor holds
   the gate only to about 1 %. With 8 pF the same trial read 2.75 kohm. We took 3 pF as a compromise
   with area.

## Figures

Schematic, gm and cmfb benches (`signoff sim`), with the outputs held at VCMA for G, r_out, C_p and the
margins, and one array unit on each output for S11. The margin is the least over the eight halves and
the three drain levels.

| Corner | G | r_out | r_out C_u | C_p | least margin | NMOS low / PMOS high | compression | S11 | Gm power | imbalance | CMFB margin | drain error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.94 mS | 2.61 kohm | 1.96 ns | 124 fF | 0.237 V | 0.259 / 0.237 V | +0.17 dB | -18.9 dB | 2.34 mW | -1.9 % | 64 deg | -1.9 mV |
| ss_hot | 3.18 mS | 2.91 kohm | 2.18 ns | 102 fF | 0.152 V | 0.168 / 0.152 V | +0.11 dB | -12.2 dB | 1.91 mW | -1.3 % | 69 deg | -1.6 mV |
| ss_cold | 4.00 mS | 2.61 kohm | 1.96 ns | 115 fF | 0.215 V | 0.234 / 0.215 V | +0.24 dB | -12.2 dB | 1.77 mW | -1.2 % | 61 deg | -1.0 mV |
| ff_cold | 4.82 mS | 2.31 kohm | 1.73 ns | 154 fF | 0.318 V | 0.341 / 0.318 V | +0.23 dB | -18.9 dB | 2.87 mW | -2.4 % | 60 deg | -2.1 mV |

The noise bench at tt (`signoff sim`, this branch's extracted second-cut array) gives f_term 0.61 and
f_gm 11.2, against 0.61 and 25.3 for the old Gm, and the I halves make 96 % of f_gm. The higher G and
r_out raised the chain's gain from the source EMF to -7.5 dB to XIP - XIN and -8.1 dB to OIP - OIN
(-9.5 and -10.1 dB before, .ci/run on 0489928), so f_ktc is 46.9, f_buf 233 and the estimate 24.67 dB
against 26.71 dB. The row waits for the third array cut's gain.

The compress bench at ss_hot (`signoff sim`, same array) meets its row at +0.73 dB, against +0.35 dB with
the old Gm, so the margin has shrunk. The Gm alone does not show it: with one unit on each output and
no hold, a scratch copy of the gm bench swings the drains 0.26 V peak to peak differential at -15 dBm
and expands by only 0.05 dB. The cause in the chain is not yet found, and the row must be rerun on the
third array cut, whose drain swing is larger.

## Open

r_out is 2.61 kohm at tt (1.96 ns) against 2.7 kohm, and C_p is 154 fF at ff_cold against 0.13 pF. The
PMOS margin at ss_hot, 0.152 V, is only just above 0.15 V, and vdss leaves little room: a lower current
density buys margin only with more gate and drain capacitance.

The follower's current sources were tried with rppd degeneration (about 60 mV at 0.5 mA). In a scratch
run of the noise bench's follower part at tt, the follower noise on OIP - OIN fell from 1.19e-8 to
0.99e-8 V^2, so f_buf would fall by 16 %. The sources' margin at ss_hot fell from 0.172 to 0.113 V before
any signal, and a follower sink in triode has already cost the chain its gain once
(doc/notes/follower-headroom-ss-hot.md), so the followers are unchanged. The follower device itself
puts 6.8e-9 V^2 on OIP - OIN, against 4.1e-9 V^2 for kT/C on two 2 pF loads, so the current sources can
save at most about a third of f_buf.
