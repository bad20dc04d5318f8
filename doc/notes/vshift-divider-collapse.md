# VSHIFT collapsed under the lift current

The first QPSK run of the whole chain at tt (private deck, placeholder monitor) decoded every symbol, but
VSHIFT sat at 53 mV instead of 0.35 V and the followers' outputs at 70 mV, so their sinks were in triode
and the follower gain was about 0.4. Each lift pulls two banks' bottom plates from VSS to VSHIFT while their
top plates float with XIP, which costs about 0.9 pF of charge a node, four nodes every 5 ns, or about
0.3 mA on average. The 12.5 kohm divider that made VSHIFT could not supply it.

VSHIFT is now driven by an NMOS follower whose gate sits on a decoupled rppd divider at 0.75 VDD, with two
VBN units of standing current. The lift level was raised to about 0.42 V at the same time, so the lifted
outputs keep the followers' sinks in saturation.

The second array cut (doc/array.md) reads the banks at VREF with PMOS followers and lifts nothing, so
VSHIFT is gone.
