# Crosstalk after trim over mismatch

The first whole sign-off run (trim bench, tt, five mismatch samples, schematic) left two of five samples
short of the -18 dB row after trim: sample 3 at -17.6 dB (code 18, -14.9 dB untrimmed) and sample 4 at
-17.0 dB (code 16). The other three reached -18.6, -37.8 and -46.4 dB.

Sample 4 latched code 16 with the CK duty at 49.71 %, outside the 0.5 % dead zone, so its comparators'
offsets moved the zone. The monitor's offset sigma is 0.71 and 1.03 mV against the 0.6 mV budget
(doc/notes/monitor-comparator-offset.md). Sample 3 found a code inside the zone, and the rest is mismatch
between the P0 and P90 dividers and drivers, which the monitor can't see because it reads CK and CKB at
the divider's clock pins.

The second whole run (.ci/run on commit dc5aa99) gave -17.78 dB for sample 3 and -17.39 dB for sample 4,
with the same codes. This is still the first design attempt on the row, and the row stays open. The next
steps are the comparator offset (less divider attenuation ahead of the comparators, larger input pairs)
and larger devices in the divider's last stages and the phase drivers.
