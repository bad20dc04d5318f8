# VCMA and VSHIFT under the resets and lifts

In the first cut VCMA came from a 400 ohm divider (0.75 mA) and VSHIFT from an NMOS follower on a divider.
In the chain, VSHIFT drooped about 100 mV at each lift and took 2 ns to recover, both needed about 25 ns
after start-up to settle under the clocked load, and VSHIFT moved with the follower's threshold (0.48 V at
tt, 0.31 V at ss_cold).

A first repair drove both from super source followers (an NMOS follower with a replica on a VDD divider and
a 40 um PMOS shunt, 20 to 25 pF of cap_cmim each). In a block bench that switched 0.6 pF onto VSHIFT and
3.1 pF onto VCMA every 2.5 ns it held the droop to 7 to 10 mV and settled within one frame at every corner,
but recovered in 1.6 to 2.1 ns against 1 ns, and the replica lost its headroom at ss_cold once VCMA went
back to VDD/2 (VCMA read 0.43 VDD there in an operating-point run).

Fix: the second array cut (doc/array.md) removed both loads. The banks are read at the array's own level
and reset to VREF, a follower inside tomquad_array, so nothing is lifted and VSHIFT is gone, and VCMA only
reaches the gate of the Gm's CMFB pair. VCMA is therefore a plain 34 kohm rppd divider with 2 pF, and the
bias cell carries VBN and VCMA alone. VREF's level and its behaviour under the resets are printed by the
array bench and by qpsk (vref_v) at every corner.
