# Chain operating point failed at ss_cold

The first qpsk run at ss_cold stopped before the transient: gmin stepping, source stepping and the
transient operating point all failed (signoff sim qpsk --corner ss_cold). At t = 0 most unit top plates
have every switch open, and the TSPC flops hold dynamic nodes, so the DC matrix has floating nodes that
only junction leakage ties down. At tt it had converged by chance.

The sign-off configuration now adds rshunt = 1e12 to the ngspice options. A 1 Tohm shunt on every node
moves a 0.75 pF unit by under a microvolt over a 130 ns run, far below the junction leakage, and the same
operating point then converged in 4 s.
