# Estimated noise figure above the row

The first noise bench at tt gave nf_db = 20.1 against the 18 dB row, with f_term = 0.97, f_gm = 63.6, f_ktc = 8.8 and f_buf = 29.1. The gm term is three times its budget of 19 and the follower term five times its budget of 6.

The match loses part of its step-up in the inductor's Q = 10 (2.41 V/V at the gate against an ideal 3.16), which raises every later term by 1.7 times. The folded gm noise includes the tails, which each side has to itself and which the degeneration passes on differentially. The follower term counts the whole-band noise of each follower and its sink on 2 pF. It is still open.
