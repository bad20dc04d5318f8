# Duty step grew fourfold at slow corners

The first duty adjuster starved a clocked inverter through long-channel nmos and pmos banks (0.3u/3u units). At tt the step was close to 0.25 %, but at ss_hot the slope node no longer reached the rails within a CK half period, and the step grew to about 0.9 % (q_skew from -65 ps at code 0 to +108 ps at code 31). A step wider than the 0.5 % dead zone leaves no code to latch.

The banks are now rppd resistors behind switches, with wide clock switches, so the slope is set mostly by a resistor and a capacitor. The step at code 16 is about 0.26 % at tt and 0.36 % at ss_hot in the phasegen bench. The search for the code runs at 1.2 V and 27 C, where the slow process gives a smaller step than ss_hot does.
