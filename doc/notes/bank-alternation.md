# The two banks of a path alternate

On the drawn second cut the two banks of each path gave different samples: with no input their offsets
differed by 1.2 to 3.2 mV, their gains by 0.3 to 1.0 dB, and under a -15 dBm carrier at fc consecutive
samples stepped by 12 % of the carrier's own output at tt and 22 % at ss_hot (5.18 mV, compress). The
banks had their own bank lines, PARK switches and handover times, so each weighed its taps differently.

The third cut has no per-bank switch on the input, and its two banks share every line but their EV. The
qpsk bench now keeps a sample from each bank in its quiet and preamble segments and prints the banks'
offset and gain difference (bank_offset_i_mv, bank_gain_i_db and the Q figures), and compress prints
the difference under the carrier as a share of the carrier's output (bank_difference_pct).

## What is left, and why

With the third-cut sequencer (signoff sim, extracted array, tt) the banks' offsets agree within 0.08 mV,
but their gains differ by 0.57 dB (I) and 0.62 dB (Q), and under the -15 dBm carrier at ss_hot the samples
step by 5.46 mV, 5.4 % of the carrier's output (compress), against the 1 % that the design aims at.

The cause is the select overlap inside bank A. A select is decoded from two adjacent counter bits, and QB
of a TSPC flop moves one inverter before Q. On the steps where a bit rises (states 0 to 4, bank A) the
next select therefore rises before the last one falls; on the steps where a bit falls (bank B) the order
is the other way round. The sequencer bench reads up to 290 ps of overlap at ss_hot against a select margin
of about 100 ps, so in bank A the last unit is still on the path node for up to 190 ps of the next unit's
window. Its charge stays in the bank, but the node then holds less voltage at the end of the window, so
bank A carries less into the opposite path than bank B, and its gain differs.

## Attempts

1. Every select waits for the decode of the one before it, as units 0 and 4 already did (three-input
   NANDs, wp 3 um, wn 10 um). Compress at ss_hot read a bank difference of 0.64 mV, 0.63 % of the
   carrier's output, and -0.23 dB of compression, and the sequencer bench at tt read no overlap and
   select margins of 167 to 184 ps. At ss_hot and ss_cold the chained decodes were too slow: FREE rose in
   about 300 ps through the 3 um PMOS, and the select of unit 6 rose as its window opened, so two windows
   a frame had no unit settled on the node.
2. The same with wp 12 um and wn 12 um: no overlap at ss_hot (75 ps gaps inside the banks), but the wider
   NAND inputs loaded the counter flops so much that the select margin fell to -16 to +9 ps at ss_hot,
   and the readout lines moved out of their expected frame.
3. The committed sequencer keeps the two-input decodes inside the banks, with the select margins of
   97 to 115 ps at ss_hot (sequencer bench), and accepts the alternation above.

The next step is to decode the selects from a copy of each counter bit that is not loaded by the decodes
(or a counter with a true complementary output), so every select can wait for the one before it without
slowing the counter.
