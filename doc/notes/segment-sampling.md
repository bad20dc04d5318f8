# Strobe samples and their input spans

The first cut gave each strobed sample a fixed input span, [ts - 7.21 ns, ts - 1.90 ns] for a STRB edge at
ts, and counted a sample for a segment when the centre of that span lay 1 ns inside it. The span was 5.31 ns
long, so a counted sample could still take up to 1.655 ns of input from the next segment. Segments were two
frames back to back and the last sample was kept, so the kept frame's last P90 window ended 0.37 ns past its
segment at ss_cold, 0.36 ns at ss_hot and 0.15 ns at tt, and 0.09 ns inside at ff_cold. The 2.6 GHz
figures of the first sign-off run followed the same order (18.3, 21.2, 30.4 and 33.9 dB). On an ideal chain
this rule reads 22.6 dB at 50 ps late and 16.2 dB at 100 ps, and compress read -1.04 dB at 100 ps late,
because small_180 sat just before large_0.

The span now comes from the run itself. Every chain deck writes the four phases and the I and Q readout
pulses (EV of either bank) beside the outputs, and `measure::sample_spans` takes, for the strobe at ts, the
readout pulse that holds ts and the last four windows of each of the pair's two phases that ended before
that pulse began (P0 and P180 for I, P90 and P270 for Q). The sample's span runs from the first of those
sixteen windows to the last. A sample counts for a segment only when its whole span lies 0.5 ns inside it
(`measure::margin`), and a segment with no such sample fails the post script.

Every segment is now a whole number of frames long and starts a whole number of frames after the first,
and `first_start` in benches/stim/stimulus.tcl places each segment edge about mid-way through a frame that
is not kept. The span of 5.31 ns then has about 2.3 ns to spare at each end, which covers the shift of the
frame grid between corners. QPSK symbols are two frames long for the same reason: a one-frame symbol
cannot hold a 5.31 ns span. Each post script prints the least distance between a kept span and its segment's
edges as span_margin_ns.

Tests (tests/measure.test): exact spans of a synthetic timing record, a Q readout that starts a period
early, a strobe outside every readout pulse, a phase that never toggles, spans at exactly the margin and
10 ps inside it, a span across the edge between two segments, the least margin in both orders, and a whole
synthetic tones run shifted by 1.5 ns (read) and 1.9 ns (fails).
