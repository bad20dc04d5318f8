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

Not yet tried: measuring which part of the quadrature error moves with temperature and supply (the duty
adjuster's ramps against the next inverter's threshold, or the I and Q paths' unequal select and bank line
loads on the drawn array, 46 to 75 fF and 158 to 181 fF), and a duty adjuster whose step holds over
temperature.
