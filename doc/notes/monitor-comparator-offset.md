# Monitor comparator offset above its budget

A private DC Monte Carlo of tomquad_monitor (tt models with MOS and resistor mismatch, seeds 1 to 6, CK and CKB replaced by DC levels) gave a threshold spread of about 2 mV sigma on avg(CK) - avg(CKB), against a budget of 0.6 mV. Runs with only MOS mismatch showed the same spread, and a run with only the NMOS mirror loads enlarged cut it most, so the 4u/4u mirror loads dominated. Note also that the divider halves the averages ahead of the comparator, so every millivolt at the comparator input counts twice.

The mirror loads and the gain stage are now 8u/16u (low gm/I). With 16 seeds the spread is 0.71 mV sigma for MON_HI and 1.03 mV for MON_LO, which is still above 0.6 mV. A larger input pair would add gate capacitance on the 30 kohm averages, which already settle over tens of nanoseconds, so the next step is a smaller divider attenuation (taps near 0.75 of the average) or offset cancellation during the calibration's settling count.
