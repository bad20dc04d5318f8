# Follower sinks in triode at ss_hot

The compress bench at ss_hot (1.08 V, 105 C) met its row (-0.07 dB) but put the followers' outputs at
61 to 73 mV at the strobe, so their sinks were in triode and the conversion gain fell to -17.4 dB against
-7 dB at tt. VSHIFT follows 0.75 VDD less an NMOS VGS, which leaves about 0.26 V at 1.08 V, and the
followers' own VGS is largest at ss_hot.

The VSHIFT gate divider was raised to 0.85 VDD and the followers widened from 24 um to 48 um, which lowers
their VGS at 0.5 mA.

The second array cut (doc/array.md) replaced the NMOS followers and their sinks with PMOS followers reading
the banks at VREF, whose current sources keep over 0.2 V at 1.08 V.
