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

Each output has one NMOS and one PMOS, each returned to its rail through its own rppd source
resistor and driven by the same input through its own 3 pF coupling capacitor. Side A (RFP) and
side B (RFN) form the differential pair, and the CMFB sets the common mode. The I and Q halves share
no source, so a Q half's noise stays off the I outputs.

| Device | Size | Bias at tt |
|---|---|---|
| NMOS half (8) | 40/0.25 um, 8 fingers | 0.48 mA, 12 uA/um |
| PMOS half (8) | 80/0.15 um, 16 fingers | 0.48 mA, 6 uA/um |
| source resistor (16) | rppd 8/1.5 um, about 55 ohm | 25 mV |
| coupling capacitors (4) | 3 pF | |

The NMOS gates take VGN from a replica (one finger of a half with eight times the source resistor,
50 uA). The PMOS gates take CMO from the CMFB, whose diode is one PMOS finger with sixteen times the
source resistor, so the loop sets the PMOS current to the NMOS current at the drain level that CMS
reports.

## Source degeneration

The first inverter-half cut had its sources directly on the rails (commit ddd9c52). It met the margin,
but the pair was no longer degenerated, and the fault of degeneration resistors at a quarter of their
value had nothing to act on. We put one rppd in each device's source again.

The resistor's drop comes straight off the margin, and the PMOS margin at ss_hot was 0.152 V, so the
devices had to gain vdss first. A single device at 0.4 mA, ss_hot, with its drain 0.385 V from its rail
(scratch sweep) gave these margins:

| NMOS | margin | gm | PMOS | margin | gm |
|---|---|---|---|---|---|
| 28/0.3 um | 0.165 V | 3.32 mS | 56/0.2 um | 0.149 V | 3.22 mS |
| 40/0.25 um | 0.193 V | 4.03 mS | 80/0.15 um | 0.184 V | 4.22 mS |

The wider and shorter devices win about 30 mV, which pays for a 25 mV drop. Their gate area is only
7 to 19 % larger, and the degeneration bootstraps part of Cgs, so the match peak stays at 2.40 to
2.50 GHz. Doubling the old devices' width at their old lengths instead moved the peak to 2.06 GHz
(S11 -3.4 dB at ss_hot) and was dropped.

The resistors cut G at tt from 6.06 mS (same devices, no resistors) to 3.65 mS, and raise r_out from
1.41 to 2.27 kohm. With the resistors at a quarter of their value (scratch copy of the gm bench, tt)
G is 4.86 mS, r_out 1.73 kohm, the -15 dBm figure -0.04 dB and HD3 -53.3 dBc, so that fault moves the
gain by 2.5 dB. Note that the third-order term changes sign between no degeneration (+0.28 dB
expansion, HD3 -40.8 dBc) and the full value (-0.26 dB compression, HD3 -44.1 dBc), and passes
through zero near a quarter of the value. We keep the full value for G, r_out and C_p, not for the
third order: at a quarter, r_out C_u falls to 1.30 ns and C_p rises to 195 fF.

The sixteen resistors make 10.4 to 10.9 % of the differential output noise at the carrier, and the
source's share falls from 40.9 to 38.9 % at tt (0.2 dB more noise from this stage). The gm bench
fails unless all eight resistors of the outputs appear in the .noise contributions.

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

Schematic, gm and cmfb benches (`signoff sim`), with the outputs held at VCMA for G, r_out, C_p, the
margins, HD3 and noise, and one array unit on each output for S11. The margin is the least over the
sixteen devices and the three drain levels, and counts the resistor's drop. HD3 is that of the
differential output current at -15 dBm, and the noise share is the degeneration resistors' part of the
differential output noise at 2.4 GHz.

| Corner | G | r_out | C_p | least margin (NMOS / PMOS) | compression | HD3 | S11 | Gm power | imbalance | CMFB margin | noise share |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.65 mS | 2.27 kohm | 170 fF | 0.256 / 0.242 V | -0.26 dB | -44.1 dBc | -34.8 dB | 2.40 mW | +1.1 % | 75 deg | 10.4 % |
| ss_hot | 3.05 mS | 2.50 kohm | 143 fF | 0.172 / 0.161 V | -0.20 dB | -46.4 dBc | -16.5 dB | 1.95 mW | +0.8 % | 80 deg | 10.5 % |
| ss_cold | 3.59 mS | 2.37 kohm | 158 fF | 0.229 / 0.222 V | -0.38 dB | -40.4 dBc | -17.7 dB | 1.76 mW | -2.0 % | 71 deg | 10.9 % |
| ff_cold | 4.32 mS | 2.05 kohm | 204 fF | 0.335 / 0.320 V | -0.34 dB | -42.2 dBc | -14.3 dB | 2.96 mW | +1.1 % | 70 deg | 10.5 % |

The undegenerated cut (ddd9c52) had, in the same order, G 3.94 / 3.18 / 4.00 / 4.82 mS, r_out
2.61 / 2.91 / 2.61 / 2.31 kohm, C_p 124 / 102 / 115 / 154 fF, least margin 0.237 / 0.152 / 0.215 /
0.318 V, compression +0.17 / +0.11 / +0.24 / +0.23 dB, power 2.34 / 1.91 / 1.77 / 2.87 mW and CMFB
margin 64 / 69 / 61 / 60 degrees. Its HD3 was -42.9 dBc at tt and -46.6 dBc at ss_hot (scratch copy
of the present gm bench). The CMFB loop gain is 19 to 23 dB, and the drain error 1.6 mV at most.

The chain figures below (noise and compress benches) were taken with the undegenerated cut and have
not been rerun.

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

The degeneration costs r_out and C_p: r_out is 2.27 kohm at tt (1.70 ns with C_u) against 2.7 kohm,
and C_p is 170 fF at tt and 204 fF at ff_cold against 0.13 pF, both worse than the undegenerated cut.
The -15 dBm figure has turned from a small expansion into a compression of 0.2 to 0.4 dB, and HD3 is
about 1 dB better than the undegenerated cut at tt and no better at ss_hot. The chain's noise,
compress and gain rows must be rerun with the third array cut and this Gm.

The follower's current sources were tried with rppd degeneration (about 60 mV at 0.5 mA). In a scratch
run of the noise bench's follower part at tt, the follower noise on OIP - OIN fell from 1.19e-8 to
0.99e-8 V^2, so f_buf would fall by 16 %. The sources' margin at ss_hot fell from 0.172 to 0.113 V before
any signal, and a follower sink in triode has already cost the chain its gain once
(doc/notes/follower-headroom-ss-hot.md), so the followers are unchanged. The follower device itself
puts 6.8e-9 V^2 on OIP - OIN, against 4.1e-9 V^2 for kT/C on two 2 pF loads, so the current sources can
save at most about a third of f_buf.
