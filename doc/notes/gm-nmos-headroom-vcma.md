# Gm drains at 0.36 VDD

The first version of the second-cut array plan (doc/array.md) held the Gm drains at VCMA = 0.36 VDD, so that
NMOS switches at the drain level would have drive. The first-cut NMOS inputs (40/0.25 um a half, sources near
0.17 V) then left saturation: the gm bench with the drains 0.1 V under VCMA gave vds - vdss of -101 mV at tt and
-231 mV at ss_hot (scratch runs with VCMA forced to 0.36 VDD).

Widening each NMOS half to 120 um at L = 0.2 um and lowering the tails to 0.12 V brought the margin to +2 mV at
ss_hot and +156 mV at tt (gm bench, signoff sim, all four corners), but it doubled the Gm's own drain
capacitance (161 fF to 275 to 332 fF), and the CMFB amplifier, an NMOS pair compared against VCMA, had no room
at 0.39 V: the cmfb bench found no unity crossing at ss_cold (DC loop gain about -47 dB) and the gm bench a
-6.9 % load-to-tail imbalance there.

Fix: the array's review found NMOS switches at 0.39 V too weak anyway (131 ohm for 40 um at rest, 630 ohm at
+0.1 V, ss_cold), so the array now sits behind coupling capacitors at its own level, VREF = 0.1 V, and the Gm
keeps its drains at VDD/2 with its first-cut input devices, tails and CMFB. Only the higher termination and the
retuned match (R_T = 6 kohm, doc/notes/noise-estimate-gains.md) were kept from this attempt.
