# Reset retiming let RSTQ go one flop early

At ff_cold the phasegen bench reported start_ok = 0. RSTQ fell about 0.1 ns after RSTB, not two CK edges later, and late in a CK high phase, so the first P0 window was cut to about 140 ps. The set flops forced the master's NAND output high, which stands for a stored 0, while the slave's NAND forced Q high. After release the slave copied the master's 0 on the next transparent phase, so only one flop did any retiming.

The master now uses a NOR with an active-high set (RSTB inverted), so both halves hold a 1 during reset. The second flop also takes the CK falling edge, so RSTQ falls while the master latch is opaque and the first M edge lands on a CK rising edge. A private ff_cold run showed RSTQ falling about 0.4 ns after the first flop and P90 rising 312 ps after P0 on the first cycle.

The benches first released RSTB at 2.0 ns and then at 2.3 ns. A phasegen run at each corner put the CK
rising edges after 1.5 ns at 1.76 ns (ff_cold) to 1.96 ns (ss_cold), so a release at 2.3 ns came 58 ps
before the next edge at ff_cold and the first P0 edge moved by a whole CK period between corners. The
benches now release RSTB at 2.17 ns, at least 0.2 ns from a CK rising edge at every corner.
