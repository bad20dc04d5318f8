# Select switches loaded the path node

A transmission gate of 10 um NMOS and 20 um PMOS measured 461 ohm at mid-rail at tt and 1.1 kohm at
ss_hot (1.08 V, 105 C), so the plan's 100 ohm of switch per unit would need gates near 100 um wide. The
first array cut used 20 um and 40 um select switches, and an array run with ideal phases and an ideal Gm
gave about 0.4 of the expected gain. Eight select switches hang on each path node, and their junctions
put about 0.8 pF there, as much as a unit, so charge was lost to the node and carried into the next frame.

The select switches are now 8 um and 16 um and the window switches 16 um and 32 um. The switch resistance
only moves the Gm drain voltage, so its cost is drain swing at -15 dBm, which the compress bench at
ss_hot shows. Bottom-plate selection would remove the select switches from the signal path.
