# Array gain lost in the mid-rail switches

The first array cut had a window transmission gate from each Gm drain to a path node and a select
transmission gate from the path node to each unit, all near 0.6 V. An array run with ideal phases and an
ideal Gm gave about 0.4 of the expected gain. We first put this down to the junctions of the eight
select gates on the path node (about 0.8 pF), and cut the select gates to 8 um and 16 um and the window
gates to 16 um and 32 um.

That was not the main loss. At mid-rail neither half of a gate is well on at 1.08 V and -40 C, and the
window and select gates in series measured 13.4 kohm at ss_cold and 0.8 kohm at tt, against the 100 ohm
that the gain budget assumed. The drain and path node reactance at 2.4 GHz is only 200 to 300 ohm, so
most of the Gm current stayed on that capacitance. The junctions only added to it.

The second cut moves every switch off mid-rail. Coupling capacitors take the array down to VREF
(0.1 V), where NMOS switches with their gates at VDD are strong, and the unit is chosen on its grounded
plate. BANK, SEL and PHASE in series now measure 87 ohm at tt and 103 ohm at ss_cold at VREF, and 130 ohm
at ss_cold at VREF + 0.15 V (`signoff sim signoff/tomquad.toml array`). The junctions are still the
larger part of the capacitance on the array input (array-input-capacitance.md).
