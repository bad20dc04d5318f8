# Gap measures that caught the next frame's edge

The qpsk deck measured the gap from a reset's end to the next integration of its bank with
`meas tran ... when v(...)=half rise=1 td=rst_fall`. That finds the first rising edge after td, whatever frame
it belongs to. At ss_cold, on the drawn second cut, the lagging counter of each pair ran a state late, so
the bank joined the input 1.08 ns before its reset ended. The gap was therefore negative, but the measure
skipped the early edge and matched the same bank's edge of the next frame, and printed rst_gap_ps = 8.9 ns as
if there were ample room. The sign error it hid came out as unit 4's tap with the wrong sign.

The gaps are now measured in the post script from the run's own waveforms (`measure::least_gap` in
benches/lib/measure.tcl). Each edge is paired with the nearest edge of the other line within a bound (half
the lines' repetition period at most), and the measure fails when that edge comes before its reference or
when no edge lies within the bound. qpsk prints reset_to_window_ps (EV of bank A falls, then unit 0's next
window opens, for I and Q), reset_to_share_ps (CLEAR opens, then the next bank's EV closes) and
select_margin_ps (every select reaches 90 % before its window opens), each the least over the burst.

Tests (tests/timing.test): a gap of 1.25 ns that must not read as twice or half, unequal gaps in both orders,
a negative gap where the next frame's edge would read as positive, an edge found only in another frame, and
no reference edge. tests/post.test checks the figures of a synthetic chain run with known timing, and
that a chain wave without the CLEAR lines fails.
