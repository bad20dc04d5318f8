# Crosstalk after trim at ss_cold on the extracted array

The trim code is found once at 1.2 V and 27 C, with the corner's models, and the chain then runs at the
corner's own supply and temperature. On the schematic array that left ss_cold at -22.76 dB after trim
(.ci/run on 9d29b5b). With the chain on the extracted array the code found at every corner is 20, while the
best code at ss_cold lies near 16:

| Version (trim bench) | Code | ss_cold after trim | ss_cold at code 16 | ss_hot after trim | tt after trim |
|---|---|---|---|---|---|
| schematic array, old sequencer (.ci/run on 9d29b5b) | | -22.76 dB | -22.78 dB | | |
| extracted array, old sequencer (.ci/run on ff34bbf, stopped) | 20 | -16.24 dB | -35.91 dB | -12.38 dB | -33.51 dB |
| extracted array, bank lines released by the phase edges (.ci/run on 0489928) | 20 | -17.99 dB | -30.29 dB | -20.05 dB | -38.27 dB |

At tt four codes take the crosstalk from -20.45 dB to -38.27 dB, so a code moves the quadrature by about
2 degrees, and at ss_cold the same four codes take it from -30.29 dB to -17.99 dB. Between 1.2 V and 27 C
and 1.08 V and -40 C the quadrature at the slow corner therefore moves by about four codes, which the drawn
array's heavier lines made larger than on the schematic. The handover fix took the row from -16.24 to
-17.99 dB, 0.01 dB short of the -18 dB row. The row stays open in signoff/pending with that figure.

## Cause and attempts

The same sequencer on the schematic array gives -23.44 dB after trim at ss_cold, with -21.34 dB at code 16
(trim, --samples 0, signoff sim in /tmp/s11), so the drift comes from the drawn array, not from the duty
adjuster. The select lines there carry 46 to 75 fF of wire besides their 60 fF of gates, and at the slow
corners their NOR drivers (4/2 um) are slow. We read the drift as the select edges, which differ from
line to line, moving the windows' weights of the I and Q paths apart, and attempt 3 supports that reading. All runs below are signoff sim of the trim bench with
--samples 0 on the extracted array, in /tmp/s11:

| Attempt | Change in cells/tomquad_sequencer.sp | ss_cold after trim (code 16) | ss_hot after trim (code 16) | Committed |
|---|---|---|---|---|
| 1 | bank lines released by the phase edges | -17.99 dB (-30.29) | -20.05 dB (-30.37) | yes, 0489928 |
| 2 | attempt 1 with every select an exact two-bit decode, and a copy of the last flop for the bank lines (554 MOS) | -19.07 dB (-29.77) | -20.83 dB (-29.52) | no |
| 3 | attempt 1 with the select NORs and inverters twice as wide (8/4 um, 12/6 um) | -25.50 dB (-20.24) | -31.75 dB (-19.59) | no |

Attempt 3 meets the row at both slow corners, and the crosstalk at code 16 now looks like that of tt
(-20.45 dB), so the trim corrects it again. It costs rejection, though. Its other runs (signoff sim,
--samples 0, extracted array, in /tmp/s11) against the .ci/run on 0489928:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| crosstalk after trim | -31.69 dB (-38.27) | -31.75 dB (-20.05) | -25.50 dB (-17.99) | -44.02 dB (-41.82) |
| rej_2g6 | 14.58 dB (15.47) | 14.99 dB (19.48) | 11.12 dB (17.35) | 12.06 dB (11.77) |
| rej_3g2 | 34.97 dB (32.18) | 25.37 dB (23.70) | 21.10 dB (24.42) | 35.06 dB (33.52) |
| reject_3g2_extracted (array configuration) | | 25.28 dB (23.70) | | |

qpsk at tt gave 0 sign errors and 15.54 mW (15.45 mW). So the wider select drivers trade the 2.6 GHz
rejection at the slow corners, and 3.3 dB of the 3.2 GHz margin at ss_cold, for the crosstalk. It was
found after the last whole .ci/run and is not committed; whether to take it, or to take it with the
handover change of doc/notes/reject-2g6-tt.md, needs a whole run.

Not yet run with attempt 3: the mismatch samples, compress, noise, sense, cmfb and both faults.

## Third cut

The select lines of the third cut are driven by NAND decodes and drivers sized for their drawn lines, and
no bank line remains. The README gives the crosstalk after trim at every corner from the sign-off run of
the third cut.
