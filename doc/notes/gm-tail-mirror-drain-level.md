# gm tails and the CMFB reference at different drain levels

The first gm deck at tt put 252 uA out of every output into the held loads, a third of the 0.75 mA branch current. The NMOS tails sit at about 0.18 V across them while the VBN diode sits at 0.38 V, and the L = 0.5 um units lose about 14 % of their current between the two. The fixed sink that sets the CMFB diode current sat at 0.57 V and gained 35 %, so the PMOS tails ran 1.8 mA against 1.29 mA in the NMOS tails.

We now size the NMOS tails at 140 units for 1.5 mA at their real drain level, hold the fixed sink and the CMFB pair tail at the same level with cascodes made from the input device at its own current density, and give every VBN device 2.5 um fingers (one 16 um finger ran 35 % denser than the 5 um fingers of the tails). The idle drain of the pair's other half is a PMOS diode near CMO, so the pair splits evenly. The gm bench at tt then showed -1.0 % imbalance with the outputs held at VCMA.

The CMFB pair tail's cascode was later removed: at ss it had only 40 mV across it and left the tail in
triode (doc/notes/gm-noise-above-budget.md). The fixed sink keeps its cascode.
