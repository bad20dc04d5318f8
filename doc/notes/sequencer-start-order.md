# Q pair a state behind the I pair at ss_cold

The first sequencer run of the third cut at ss_cold found no I share state around any strobe edge: the
strobe rose 3.1 ns after EVIB, inside CLEARI. SEL90_0 rose 1.56 ns after SEL0_0 instead of 0.31 ns, so
P90's counter was running one state behind P0's, and P270's behind it, while the strobe follows P270.

P90's first flop was held while P0's counter was in state 0. After a reset the phases restart with
P180 rising first and P270 312 ps later, so P0's counter steps at P180 and the hold had to clear
(P0's first flop, the NOR and the precharge of P90's first flop) before P270 rose. At tt it did, at
ss_cold it did not, and P90's counter missed its first edge.

## Fix

P90's counter is cleared by RSTQ alone. The phase generator always restarts with P180 rising before
P270, so P0's counter steps first without a hold. P180's counter (clocked by P0, 625 ps after P180)
is still held while P0's counter is in state 0, and P270's (clocked by P90) while P90's is, which
gives those holds a whole window to clear.
