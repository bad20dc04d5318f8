# Monitor comparator offset above its budget

A private DC Monte Carlo of tomquad_monitor (tt models with MOS and resistor mismatch, seeds 1 to 6, CK and CKB replaced by DC levels) gave a threshold spread of about 2 mV sigma on avg(CK) - avg(CKB), against a budget of 0.6 mV. Runs with only MOS mismatch showed the same spread, and a run with only the NMOS mirror loads enlarged cut it most, so the 4u/4u mirror loads dominated. Note also that the divider halves the averages ahead of the comparator, so every millivolt at the comparator input counts twice.

The mirror loads and the gain stage are now 8u/16u (low gm/I). With 16 seeds the spread is 0.71 mV sigma for MON_HI and 1.03 mV for MON_LO, which is still above 0.6 mV. A larger input pair would add gate capacitance on the 30 kohm averages, which already settle over tens of nanoseconds, so the next step is a smaller divider attenuation (taps near 0.75 of the average) or offset cancellation during the calibration's settling count.

The divider now keeps 0.75 of each average instead of 0.5, and the mirror loads are 16u/32u. To keep the
settling, the two poles were rescaled (20 kohm and 0.3 pF) and the divider raised to 120 kohm, so the
comparator's input still sees about 30 kohm. The input pairs stay at 160 um2 because their gate capacitance
sits on the averages. A DC Monte Carlo at tt (seeds 1 to 16, MOS and resistor mismatch, CK and CKB
averages as DC levels) gave a threshold spread on avg(CK) - avg(CKB) of 0.39 mV sigma for MON_HI and
0.51 mV for MON_LO, against 0.71 and 1.04 mV for the old cell in the same runs. Resistor mismatch alone gave
0.33 mV in the old cell. With the averages started at 50 % and CK at 50.5 % duty (ss_cold), the difference
of the taps reached half of its final value in 54 ns, as before. The thresholds without mismatch are 5.8,
6.1, 6.4 and 6.2 mV at ss_cold, ss_hot, ff_cold and tt, so the comparators keep working with their inputs
near 0.4 V at 1.08 V.

While checking this, the monitor bench was found to give CKB the same duty as CK (its pulse width was
written for a CKB that starts low), so its decisions came only from the averages' starting values. CKB now
stays low while CK is high.
