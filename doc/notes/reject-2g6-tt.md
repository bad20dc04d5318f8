# 2.6 GHz rejection at tt after the second array cut

The first .ci/run of the second array cut (tones bench, schematic) gave rej_2g6_db = 12.67 dB at tt against
the 20 dB row, and 12.64 to 13.03 dB over the five mismatch samples, while ss_cold gave 21.75 dB, ss_hot
23.29 dB and ff_cold 23.49 dB. The first cut had 30.4 dB at tt. The 2.6 GHz response at tt is clean and
reverses with the tone's phase (about 4 mV against 21 mV for the wanted tone), so it is a real leak of the
circuit and not of the measurement.

The 2.6 GHz tone folds to 200 MHz and turns 90 degrees from one window of a path to the next, so its null
needs the four units of a bank to weigh their windows alike. The second review (B4) found three handover
terms that weigh the first and last unit of a bank differently: the leaving bank takes a point sample of the
array input, the floating units' plate parasitics take part of the input's last step, and the arriving bank
brings its top node at VREF in the middle of the opposite path's window. All three happen at the bank
handover, whose time against the opposite path's window follows the sequencer's delays, which is why tt and
the slow and fast corners differ so much. The review put the three terms near -20 dB; tt is worse.

This is the first attempt at the row with the new array. The next steps are to time the handover against the
opposite path's window (for example so that the bank leaves and arrives at a window edge), to lower the top
node's capacitance, and the reader's proposal of a BANK switch gated by its own path's window. The row stays
open.
