# VREF pumped up by the array inputs at start-up

In the first chain run of the second array cut (`signoff sim signoff/tomquad.toml chain --corner tt`),
VREF climbed from 0.11 V to 0.29 to 0.35 V within 10 ns and was still at 0.27 V at 35 ns. The array
inputs (AIP and the others) started at the operating point near the drain level (0.49 V), because no
switch ties them to anything while the counters sit in state 0. Every window then joins a unit that was
reset to VREF, and each reset returns that unit's share of the offset to VREF. That is about 0.5 mA for
each input at first, and the VREF follower can only source, so its 1 kohm sink let VREF rise to meet the
inputs instead of the inputs falling to VREF.

The inputs settle to VREF by themselves, since the coupling capacitors carry no DC, but only through
VREF's weak sink. The array now holds each input at VREF through a 2 um NMOS while RSTQ is high, so the
coupling capacitors are charged to the drain level before the counters start, and the operating point
already has the inputs at VREF.
