# Input match and the Gm drain load

The gm bench measured S11 with the four outputs held at VCMA by an ideal source. The noise estimate loads
each output with one array unit instead, as the chain does through C_c, and the chip's input is not the same
in the two cases. With the drains at VDD/2 the first-cut Gm showed 3.9 kohm differential with the drains
held and 1.5 kohm with a unit on each drain, and the present Gm 11.2 and 2.0 kohm. The match as found gave
-7.6 dB held and -7.3 dB loaded, and the noise estimate gave 1 + f_term + f_gm = 18.1 dB with it against
16.8 dB with a fitting match (doc/notes/gm-noise-above-budget.md).

The cause is the gate-drain capacitance. With a capacitive drain load the drain swing lags the gate by
90 degrees, and the current fed back through C_gd gives the input a real conductance (about gm C_gd / C_L).
A match tuned with the drains held fits the loaded chip at only -11.3 dB for the present Gm, and it puts the
source above the chip's resistance, which raised f_term from 0.64 to 1.05 in a trial with L = 0.15 um PMOS
inputs.

The gm bench now takes G, r_out, C_p, the saturation margins and the compression with the outputs held, and
then lifts the hold and joins one cap_cmim unit to each output for S11 and the match peak. The match is tuned
in that condition: S11 is -41.9 dB at tt and -15.1 to -16.9 dB at the other corners (scratch runs of the
bench with VCMA at VDD/2).
