# CK drivers too weak for their wire

The first CK and CKB drivers were single 3u/6u inverters behind the splitter. With 20 fF of wire a net,
CK rose in 91 ps at ss_cold. With 80 fF on CK and CKB the first P0 edge moved by a whole CK period, and at
100 fF the divider miscounted, because the slow CK edges ate the latches' transparent phase. The monitor's
RC averages add about 25 fF to each net, which the first phasegen bench did not load.

Each side now tapers by about four into a 12u/24u driver. CKB takes three inverters and CK a pass gate and
two inverters, so the load on the splitter's input node is the same as before and the duty step does not
move. The cross-coupled pair was scaled with the drivers (a quarter of them). The CK/CKB skew was set with
the pass gate (1.75u nmos, 2.5u pmos), which moves the two crossings in opposite directions.

The phase drivers were tried at larger output stages first, and a 24 % wider last stage changed the edge
at ss_cold by under 1 ps. The edge is set by the slope into the last stage and the driver's own drain and
overlap capacitance, so the taper was changed to 1.5, 6, 24 and 50 um with the last PMOS at 2.7 times the
NMOS to match the rising and falling edges. The slowest and the fastest corner differ by a factor of 1.9 in
edge time, so the 20 to 40 ps window leaves little room at either end.

The phasegen bench now loads CK and CKB with the monitor and the wire, and each phase line with four 20 um
PHASE switches (both banks of both sides of a path), the clock pins of four TSPC flops and the wire. It runs
the chain's clock and reset timing, so its first P0 edge is the chain's, and repeats the run with twice the
wire (40 fF on CK and CKB, 100 fF on the phase lines).

| Figure | ss_cold | ff_cold |
|---|---|---|
| CK edge, 20 and 40 fF wire, monitor included (ps) | 62 and 69 | 33 and 36 |
| CK/CKB skew, 20 and 40 fF (ps) | 0.13 and 0.25 | 1.64 and 1.72 |
| phase edges at 50 fF wire (ps) | 37.9 to 38.8 | 20.1 to 21.8 |
| phase edges at 100 fF wire (ps) | 41.6 to 42.1 | 22.1 to 23.0 |
| first P0 edge, 20 and 40 fF (ns) | 3.747 and 3.758 | 3.236 and 3.241 |
| P0 period at 40 fF (ps) | 1250 | 1250 |
| reset release to the nearest CK rising edge (ps) | 157 | 220 |
| bench power at 20 fF (mW) | 4.28 | 7.17 |

These come from `signoff sim ... phasegen --corner ss_cold,ff_cold`. At tt the first cut's cell gave a 93 ps
CK edge and 3.89 mW in the same bench (with two PHASE switches a line), and the new cell 47 ps and 4.75 mW
with the 42 um output stage. The two CK inverters added about 70 ps of delay at ss_cold, so the chain's
reset release at 2.17 ns now sits 157 ps after a CK rising edge there, against the 0.2 ns that the chain
fixture assumed. A release near 2.21 ns would leave about 0.18 ns on both sides.

Runs of the same bench without its code sweep give, at tt, edges of 28.0 to 30.3 ps, 1.22 ps of skew and
5.58 mW, and at ss_hot, edges of 41.9 to 43.9 ps (46.3 to 46.9 ps at 100 fF) and 1.82 ps of skew (2.08 ps
at 40 fF). The slow edge is therefore at ss_hot, 2.2 times the fast one at ff_cold, so no single size keeps
every corner inside 20 to 40 ps.
