* tomquad_sequencer: unit select, evaluate, lift and reset timing of the array

* Each path's counter steps on the falling edge of its own phase, so its selects change only while its
* window switch is open. The four counters stay aligned only because they leave the same reset together.

.subckt tomquad_sequencer P0 P90 P180 P270 RSTQ
+ SEL0_0 SEL0_1 SEL0_2 SEL0_3 SEL0_4 SEL0_5 SEL0_6 SEL0_7
+ NSEL0_0 NSEL0_1 NSEL0_2 NSEL0_3 NSEL0_4 NSEL0_5 NSEL0_6 NSEL0_7
+ SEL90_0 SEL90_1 SEL90_2 SEL90_3 SEL90_4 SEL90_5 SEL90_6 SEL90_7
+ NSEL90_0 NSEL90_1 NSEL90_2 NSEL90_3 NSEL90_4 NSEL90_5 NSEL90_6 NSEL90_7
+ SEL180_0 SEL180_1 SEL180_2 SEL180_3 SEL180_4 SEL180_5 SEL180_6 SEL180_7
+ NSEL180_0 NSEL180_1 NSEL180_2 NSEL180_3 NSEL180_4 NSEL180_5 NSEL180_6 NSEL180_7
+ SEL270_0 SEL270_1 SEL270_2 SEL270_3 SEL270_4 SEL270_5 SEL270_6 SEL270_7
+ NSEL270_0 NSEL270_1 NSEL270_2 NSEL270_3 NSEL270_4 NSEL270_5 NSEL270_6 NSEL270_7
+ EVIA NEVIA EVIB NEVIB RSTIA NRSTIA RSTIB NRSTIB LIFTIA NLIFTIA LIFTIB NLIFTIB
+ EVQA NEVQA EVQB NEVQB RSTQA NRSTQA RSTQB NRSTQB LIFTQA NLIFTQA LIFTQB NLIFTQB
+ STRB VDD VSS

* counters, each clocked by its complementary phase
XC0 P180 RSTQ Q0_0 Q0_1 Q0_2 Q0_3 N0_0 N0_1 N0_2 N0_3 VDD VSS tomquad_sequencer_counter
XC90 P270 RSTQ Q90_0 Q90_1 Q90_2 Q90_3 N90_0 N90_1 N90_2 N90_3 VDD VSS tomquad_sequencer_counter
XC180 P0 RSTQ Q180_0 Q180_1 Q180_2 Q180_3 N180_0 N180_1 N180_2 N180_3 VDD VSS tomquad_sequencer_counter
XC270 P90 RSTQ Q270_0 Q270_1 Q270_2 Q270_3 N270_0 N270_1 N270_2 N270_3 VDD VSS tomquad_sequencer_counter

* unit selects
XS0 Q0_0 Q0_1 Q0_2 Q0_3 N0_0 N0_1 N0_2 N0_3
+ SEL0_0 SEL0_1 SEL0_2 SEL0_3 SEL0_4 SEL0_5 SEL0_6 SEL0_7
+ NSEL0_0 NSEL0_1 NSEL0_2 NSEL0_3 NSEL0_4 NSEL0_5 NSEL0_6 NSEL0_7 VDD VSS tomquad_sequencer_select
XS90 Q90_0 Q90_1 Q90_2 Q90_3 N90_0 N90_1 N90_2 N90_3
+ SEL90_0 SEL90_1 SEL90_2 SEL90_3 SEL90_4 SEL90_5 SEL90_6 SEL90_7
+ NSEL90_0 NSEL90_1 NSEL90_2 NSEL90_3 NSEL90_4 NSEL90_5 NSEL90_6 NSEL90_7 VDD VSS tomquad_sequencer_select
XS180 Q180_0 Q180_1 Q180_2 Q180_3 N180_0 N180_1 N180_2 N180_3
+ SEL180_0 SEL180_1 SEL180_2 SEL180_3 SEL180_4 SEL180_5 SEL180_6 SEL180_7
+ NSEL180_0 NSEL180_1 NSEL180_2 NSEL180_3 NSEL180_4 NSEL180_5 NSEL180_6 NSEL180_7 VDD VSS tomquad_sequencer_select
XS270 Q270_0 Q270_1 Q270_2 Q270_3 N270_0 N270_1 N270_2 N270_3
+ SEL270_0 SEL270_1 SEL270_2 SEL270_3 SEL270_4 SEL270_5 SEL270_6 SEL270_7
+ NSEL270_0 NSEL270_1 NSEL270_2 NSEL270_3 NSEL270_4 NSEL270_5 NSEL270_6 NSEL270_7 VDD VSS tomquad_sequencer_select

* readout of I from the P0 counter, Q from the P90 counter
XRI Q0_1 Q0_2 Q0_3 N0_1 N0_2 N0_3
+ EVIA NEVIA EVIB NEVIB RSTIA NRSTIA RSTIB NRSTIB LIFTIA NLIFTIA LIFTIB NLIFTIB VDD VSS tomquad_sequencer_readout
XRQ Q90_1 Q90_2 Q90_3 N90_1 N90_2 N90_3
+ EVQA NEVQA EVQB NEVQB RSTQA NRSTQA RSTQB NRSTQB LIFTQA NLIFTQA LIFTQB NLIFTQB VDD VSS tomquad_sequencer_readout

* sample strobe, high in P180 states 2, 3, 6 and 7 (q1 xor q3)
XMXA1 XNOR Q180_1 XA VDD sg13_lv_pmos w=2u l=0.13u
XMXA2 XA Q180_3 VDD VDD sg13_lv_pmos w=2u l=0.13u
XMXB1 XNOR N180_1 XB VDD sg13_lv_pmos w=2u l=0.13u
XMXB2 XB N180_3 VDD VDD sg13_lv_pmos w=2u l=0.13u
XMXC1 XNOR Q180_1 XC VSS sg13_lv_nmos w=1u l=0.13u
XMXC2 XC N180_3 VSS VSS sg13_lv_nmos w=1u l=0.13u
XMXD1 XNOR N180_1 XD VSS sg13_lv_nmos w=1u l=0.13u
XMXD2 XD Q180_3 VSS VSS sg13_lv_nmos w=1u l=0.13u
* output driver for an ADC clock pin and its wire, about 0.1 pF
XMSTRBP STRB XNOR VDD VDD sg13_lv_pmos w=6u l=0.13u
XMSTRBN STRB XNOR VSS VSS sg13_lv_nmos w=3u l=0.13u
.ends tomquad_sequencer

* Four-bit Johnson counter: 0000 1000 1100 1110 1111 0111 0011 0001
.subckt tomquad_sequencer_counter CLOCK RESET Q0 Q1 Q2 Q3 N0 N1 N2 N3 VDD VSS
XF0 N3 CLOCK RESET Q0 N0 VDD VSS tomquad_sequencer_flop
XF1 Q0 CLOCK RESET Q1 N1 VDD VSS tomquad_sequencer_flop
XF2 Q1 CLOCK RESET Q2 N2 VDD VSS tomquad_sequencer_flop
XF3 Q2 CLOCK RESET Q3 N3 VDD VSS tomquad_sequencer_flop
.ends tomquad_sequencer_counter

* TSPC rising-edge flop with asynchronous reset (Q low)
.subckt tomquad_sequencer_flop D CLOCK RESET Q QB VDD VSS
* input stage, X = not D while the clock is low
XM1 A D VDD VDD sg13_lv_pmos w=1u l=0.13u
XM2 X CLOCK A VDD sg13_lv_pmos w=1u l=0.13u
XM3 X D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* precharge stage, Y = D after the rising edge
XM4 C RESET VDD VDD sg13_lv_pmos w=1u l=0.13u
XM5 Y CLOCK C VDD sg13_lv_pmos w=1u l=0.13u
XM6 Y X B VSS sg13_lv_nmos w=1u l=0.13u
XM7 B CLOCK VSS VSS sg13_lv_nmos w=1u l=0.13u
* reset holds Y low, so QB high
XM8 Y RESET VSS VSS sg13_lv_nmos w=1u l=0.13u
* output stage, QB = not Y while the clock is high
XM9 QB Y VDD VDD sg13_lv_pmos w=2u l=0.13u
XM10 QB CLOCK E VSS sg13_lv_nmos w=2u l=0.13u
XM11 E Y VSS VSS sg13_lv_nmos w=2u l=0.13u
* buffered Q, drives up to five gate inputs
XM12 Q QB VDD VDD sg13_lv_pmos w=2u l=0.13u
XM13 Q QB VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends tomquad_sequencer_flop

* Johnson decode of the eight states to select lines, each the NOR of two complements
.subckt tomquad_sequencer_select Q0 Q1 Q2 Q3 N0 N1 N2 N3
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 NSEL0 NSEL1 NSEL2 NSEL3 NSEL4 NSEL5 NSEL6 NSEL7 VDD VSS
XD0 Q0 Q3 SEL0 NSEL0 VDD VSS tomquad_sequencer_line
XD1 N0 Q1 SEL1 NSEL1 VDD VSS tomquad_sequencer_line
XD2 N1 Q2 SEL2 NSEL2 VDD VSS tomquad_sequencer_line
XD3 N2 Q3 SEL3 NSEL3 VDD VSS tomquad_sequencer_line
XD4 N0 N3 SEL4 NSEL4 VDD VSS tomquad_sequencer_line
XD5 Q0 N1 SEL5 NSEL5 VDD VSS tomquad_sequencer_line
XD6 Q1 N2 SEL6 NSEL6 VDD VSS tomquad_sequencer_line
XD7 Q2 N3 SEL7 NSEL7 VDD VSS tomquad_sequencer_line
.ends tomquad_sequencer_select

* NOR2 onto the select NMOS gates (80 fF), inverter onto the select PMOS gates (160 fF)
.subckt tomquad_sequencer_line A B OUT NOUT VDD VSS
XM1 M A VDD VDD sg13_lv_pmos w=4u l=0.13u
XM2 OUT B M VDD sg13_lv_pmos w=4u l=0.13u
XM3 OUT A VSS VSS sg13_lv_nmos w=1u l=0.13u
XM4 OUT B VSS VSS sg13_lv_nmos w=1u l=0.13u
XM5 NOUT OUT VDD VDD sg13_lv_pmos w=6u l=0.13u
XM6 NOUT OUT VSS VSS sg13_lv_nmos w=3u l=0.13u
.ends tomquad_sequencer_line

* Bank readout: EV in states 4-6 (bank A) or 0-2 (bank B), LIFT in 4-5 or 0-1, RST in 6 or 2
.subckt tomquad_sequencer_readout Q1 Q2 Q3 N1 N2 N3
+ EVA NEVA EVB NEVB RSTA NRSTA RSTB NRSTB LIFTA NLIFTA LIFTB NLIFTB VDD VSS
XEVA N2 N3 EVA NEVA VDD VSS tomquad_sequencer_driver
XEVB Q2 Q3 EVB NEVB VDD VSS tomquad_sequencer_driver
XLIFTA N1 N3 LIFTA NLIFTA VDD VSS tomquad_sequencer_driver
XLIFTB Q1 Q3 LIFTB NLIFTB VDD VSS tomquad_sequencer_driver
XRSTA Q1 N2 RSTA NRSTA VDD VSS tomquad_sequencer_driver
XRSTB N1 Q2 RSTB NRSTB VDD VSS tomquad_sequencer_driver
.ends tomquad_sequencer_readout

* NOR2 and two-stage drivers for lines across sixteen units (up to 1.5 pF each polarity)
.subckt tomquad_sequencer_driver A B OUT NOUT VDD VSS
XM1 M A VDD VDD sg13_lv_pmos w=2u l=0.13u
XM2 NORED B M VDD sg13_lv_pmos w=2u l=0.13u
XM3 NORED A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XM4 NORED B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XM5 MID NORED VDD VDD sg13_lv_pmos w=6u l=0.13u
XM6 MID NORED VSS VSS sg13_lv_nmos w=3u l=0.13u
XM7 OUT MID VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4
XM8 OUT MID VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XM9 NOUT NORED VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4
XM10 NOUT NORED VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
.ends tomquad_sequencer_driver
