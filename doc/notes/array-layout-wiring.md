# Wiring of the first drawn array

The first drawing of the array ran every one of the 66 nets down a Metal3 channel beside each column of
tiles and along a Metal4 bus under the array. The extracted wiring came to 7108 fF in all, four to nine
times the schematic's estimates on most nets: 137 to 141 fF on the array inputs (15 fF estimated), 176 to
179 fF on each phase line, 92 to 134 fF on the select lines (15 fF), about 200 fF on the bank lines and
125 to 147 fF on EV and RST (30 fF). Most of it was coupling between neighbouring lines. With that array
extracted, benches/chain.sp at tt gave 15.95 mW against 14.53 mW on the schematic, close to the 16 mW row,
because every control line toggles at 100 to 400 MHz.

The array was redrawn with rows mirrored in pairs, so that two rows face each other across one strip of
lines, each row carrying only the nets that its tiles use and only as far as they are needed, and the two
rows of a strip sharing their EV, RST, SHARE and VREF lines. The wiring came down to 5652 fF: 117 fF on
each phase line, 46 to 75 fF on the select lines, 56 to 72 fF on EV and RST and 158 to 181 fF on the bank
lines. benches/chain.sp at tt then gave 15.23 mW.

The array inputs stayed at 125 to 127 fF. Each input feeds four banks in four columns and two strips, which
the Latin square needs so that every path's centroid sits at the array's centre, and the wire costs about
0.1 fF per um whatever the spacing. Grouping an input's banks would shorten it and give up the common
centroid, so the inputs carry about 0.11 pF more than the schematic assumed, which adds to C_p
(doc/notes/array-input-capacitance.md).
