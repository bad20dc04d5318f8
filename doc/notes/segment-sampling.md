# Strobe samples in one-frame and two-frame segments

A strobe sample stands for the input over 5.3125 ns (I and Q spans together), or 4.6125 ns once the 0.35 ns guards are taken off. A one-frame (5 ns) segment therefore holds a whole sample only when the strobe falls 7.15 to 7.5375 ns after the segment start, a window of 0.3875 ns. For a two-frame (10 ns) segment that same strobe phase puts two whole samples inside, so a rule of exactly one sample a segment could never pass the qpsk burst and the tone benches at one strobe timing.

We changed the rule in `measure::assign`. A segment must hold at least one sample and at most one more for each frame beyond the first that fits the guarded span, and the last one is kept because it has settled longest. A strobe at twice the frame rate still fails. This was found on synthetic waves (tests/post.test), before any chain run.
