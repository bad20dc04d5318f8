* bench-side high-pass L-match, 100 ohm differential source to the chip input at 2.4 GHz

.subckt tomquad_match SRCP SRCN RFP RFN

* series legs, 0.45 pF each
XCSP SRCP RFP cap_cmim w=17.3u l=17.3u
XCSN SRCN RFN cap_cmim w=17.3u l=17.3u

* shunt inductor with Q = 10 at 2.4 GHz
* The kit has no inductor, so an ideal L carries its loss as a series resistor.
* It also tunes out the gm's 0.15 pF of differential input capacitance. Its loss (1.9 kohm in parallel)
* and the gm's own input conductance with its outputs on the array units (about 2 kohm) leave
* about 1 kohm at the chip.
LSH RFP LMID 12.36n
RSH LMID RFN 18.6

.ends tomquad_match
