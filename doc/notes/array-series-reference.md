# Series resistance read from admittance differences

The first array bench took the series path (BANK, unit, SEL, PHASE) as the admittance at 2.4 GHz with
PHASE on less the one with PHASE off. With PHASE off, the unit still reaches VSS through the capacitance
of its plate and BP node, so that branch was subtracted as if it were shunt, and the path read high by
about (C_u / (C_u - C_BP))^2. Its test on ideal parts (150 ohm with 20 fF at the plate) read 158 ohm.
Taking BANK off as the reference instead read low, because the top node's own capacitance then sits
across the unit and scales the real part by (C_u / (C_u + C_top))^2.

With BANK 40 um at ss_cold and VREF, the three readings were 130 ohm (PHASE off), 66 ohm (BANK off) and
95 ohm as the sum of the three channel resistances. The bench now reports that sum, each switch's
resistance from its conductance at zero drain-source voltage at its own level, which a 20 um device with
1 mV across it confirmed (35.8 ohm either way at ss_cold). The tests check it on kit devices: equal
devices add up to three times one, and a half-width SEL reads twice.
