# Sequencer above its device budget

The plan allowed 400 devices for the sequencer. The first cut has about 530: four Johnson counters of four
TSPC flops (13 devices each), 32 select decoders (a NOR2 and an inverter each), twelve readout drivers
(ten devices each, for lines that reach sixteen units) and the strobe gate. Each select line needs both
polarities for its transmission gates, which is where most of the excess comes from.

The whole chain still ran a 128 ns qpsk burst in about 10 minutes at tt (signoff run, eight runs sharing
eight cores). Bottom-plate selection would need one NMOS per unit and one polarity per select line, and
would roughly halve the decode.

The second cut has 396 devices. The select lines drive NMOS only, and each one need only be exact within
its own bank's four states, because the other bank's plates are parked. Units 3 and 4 of a path then take
the counter's Q2 and Q0 directly, units 0 and 7 an inverter, and the rest a NOR2. The bank lines come from
Q3 through two cross-coupled NOR chains, and EV, RST and STRB are single gates.
