# CMFB phase margin and the sense node

The first cmfb bench at tt gave 34 degrees of phase margin at 80 MHz. Four 40 kohm sense resistors feed CMS, and the CMFB input pair of w = 20 um, l = 1 um put about 0.16 pF on it, so the sense node had a pole near 80 MHz, right at the crossover.

We cut the pair to w = 5 um and kept the averaging capacitor at 50 fF. The same bench then gave 66 degrees at 58 MHz with 19 dB of loop gain.
