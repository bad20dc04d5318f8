# Strobe samples in one-frame and two-frame segments

A sample taken at a STRB rising edge at ts stands for input centred at tc = ts - (early + late) / 2, which is 4.555 ns before the edge with the values in `measure.tcl`. `measure::assign` gives the sample to the segment that contains tc, and only when tc lies at least `measure::margin` (1 ns) from both edges of that segment. A segment of N frames must get between 1 and N such samples, and the last one is kept because it has settled longest. Samples centred outside every segment or within the margin of an edge are start-up or boundary samples and are ignored. A one-frame (5 ns) segment therefore accepts the strobe anywhere within 1.5 ns of its centred timing, and a strobe at twice the frame rate still fails.

The earlier rule needed the whole span [ts - early, ts - late], shrunk by a 0.35 ns guard at each end, to lie inside the segment. That left about +/-0.19 ns of STRB timing for a one-frame segment. The sampling windows follow the phase clocks, but STRB lags them by a delay that moves with corner (0.34 ns after the P0 edge at tt, about 0.8 ns at ss_cold), about 0.5 ns between the two. In `signoff sim signoff/tomquad.toml qpsk --corner ss_cold` every QPSK segment got no sample, so the bench failed. With the new rule, the post script run by hand on that run's wave.txt assigns every segment (sample centres about 3.0 ns into each segment). The bench itself has not been run again. The tests (tests/measure.test) cover the edges of the margin and a STRB shifted by +0.5 ns and -0.5 ns.
