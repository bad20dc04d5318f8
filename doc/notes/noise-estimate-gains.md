# Noise estimate referred to a formula gain

The first noise bench referred kT/C and the followers to a gain worked out from a formula (C_p = 0.12 pF, gm
outputs held at VCMA by an ideal source), which gave +4.3 dB from the source to XIP - XIN, while the chain
measured -7.4 dB to OIP - OIN. kT/C and the followers were therefore referred to a source noise about 12 dB
too high.

The bench now takes both gains from a transient of the whole chain in the same deck (tomquad_top with the
chain fixture, a 2.4 GHz carrier at 0.05 V of EMF whose phase flips by 180 degrees at 18 ns, 34 ns in all).
Samples two frames apart on the strobe span the flip, and the largest I and Q difference between them is
twice the gain times the EMF. The .noise of the gm now runs with the source and match and with one cap_cmim
unit on each output, with no ideal hold. The followers are still simulated alone with their inputs held at
VSHIFT + VCMA by an ideal source, and their output noise is referred to the source through the measured gain
to OIP - OIN.

With R_T raised to 6 kohm and the match retuned, a scratch run of the .noise part alone at tt gave f_term =
1.03 and f_gm = 54.3 (the tails carry 15 % of the gm noise), against 0.97 and 63.6 before. The wider NMOS
inputs that the lower drain level needs gave back most of what the higher source resistance won.

The second noise run at tt (signoff sim, 7.5 minutes) formed the gains, -10.8 dB from the EMF to XIP - XIN and
-12.4 dB to OIP - OIN over five strobe edges, but stopped on a wrong plot name for the follower noise and gave
no figure, as it should. With those gains and the scratch .noise figures, f_ktc is about 100 and f_buf about
316, so the estimate is near 27 dB. The fixed deck has not been run in full.
