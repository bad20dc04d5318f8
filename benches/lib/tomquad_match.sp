* bench-side high-pass L-match, 100 ohm differential source to the 1 kohm chip input at 2.4 GHz

.subckt tomquad_match SRCP SRCN RFP RFN

* series legs, 0.60 pF each
XCSP SRCP RFP cap_cmim w=20.1u l=20.1u
XCSN SRCN RFN cap_cmim w=20.1u l=20.1u

* shunt inductor with Q = 10 at 2.4 GHz
* The kit has no inductor, so an ideal L carries its loss as a series resistor.
* It also tunes out the gm's 0.21 pF of differential input capacitance, and its loss leaves 580 ohm at the chip.
LSH RFP LMID 9.57n
RSH LMID RFN 14.4

.ends tomquad_match
