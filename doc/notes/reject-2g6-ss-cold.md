# 2.6 GHz rejection short at ss_cold

The first whole sign-off run (tones bench, schematic) gave rej_2g6_db = 17.7 dB at ss_cold against the 20
dB row, with 30.4 dB at tt, 21.2 dB at ss_hot and 33.9 dB at ff_cold. The 2.6 GHz tone folds to 200 MHz,
which turns 90 degrees from one window of a path to the next, so its null needs the four window weights
of a bank to pair up (w0 = w2 and w1 = w3). Two things upset the first and last weights of a bank. The Gm
drain capacitance carries part of the last window of one frame into the first window of the opposite
path's next frame, and the path node carries charge from the last unit of one bank into the first unit of
the other. Both grow where the switches and the Gm output resistance are weakest, which is ss_cold. The
followers also sat at 96 mV there, in the sinks' triode region, which lowers the wanted gain.

The second whole run (.ci/run on commit dc5aa99, with the reset released clear of the CK edges) gave
18.26 dB at ss_cold. This is still the first design attempt on the row, and the row stays open. The next
steps are a smaller Gm drain capacitance (the input devices are 40 um and 112 um per half) and bottom-
plate selection, which takes the select junctions off the path node.
