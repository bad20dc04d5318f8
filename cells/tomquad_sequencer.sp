* tomquad_sequencer: unit select, bank, evaluate and reset timing of the array, and the strobe

* Each path's counter steps on the falling edge of its own phase, so its selects change only while its
* PHASE switches are open. EV and RST of a pair come from the lagging counter (P180, P270), so both
* banks of the pair have finished their last window.

.subckt tomquad_sequencer P0 P90 P180 P270 RSTQ
+ SEL0_0 SEL0_1 SEL0_2 SEL0_3 SEL0_4 SEL0_5 SEL0_6 SEL0_7
+ SEL90_0 SEL90_1 SEL90_2 SEL90_3 SEL90_4 SEL90_5 SEL90_6 SEL90_7
+ SEL180_0 SEL180_1 SEL180_2 SEL180_3 SEL180_4 SEL180_5 SEL180_6 SEL180_7
+ SEL270_0 SEL270_1 SEL270_2 SEL270_3 SEL270_4 SEL270_5 SEL270_6 SEL270_7
+ BANK0_A BANK0_B BANK90_A BANK90_B BANK180_A BANK180_B BANK270_A BANK270_B
+ EVIA EVIB EVQA EVQB RSTIA RSTIB RSTQA RSTQB STRB VDD VSS

* counters, each clocked by its complementary phase
* Q0 is unit 4's select and Q2 unit 3's. The lagging counters' first flop is held while the leading
* counter is in state 0, so the leading counter steps first however the reset is released.
XC0 P180 RSTQ RSTQ SEL0_4 Q0_1 SEL0_3 Q0_3 N0_0 N0_1 N0_2 N0_3 VDD VSS tomquad_sequencer_counter
XC90 P270 RSTQ RSTQ SEL90_4 Q90_1 SEL90_3 Q90_3 N90_0 N90_1 N90_2 N90_3 VDD VSS tomquad_sequencer_counter
XC180 P0 SEL0_0 RSTQ SEL180_4 Q180_1 SEL180_3 Q180_3 N180_0 N180_1 N180_2 N180_3 VDD VSS tomquad_sequencer_counter
XC270 P90 SEL90_0 RSTQ SEL270_4 Q270_1 SEL270_3 Q270_3 N270_0 N270_1 N270_2 N270_3 VDD VSS tomquad_sequencer_counter

* selects and bank lines
XP0 P0 P180 SEL0_4 Q0_1 SEL0_3 Q0_3 N0_0 N0_1 N0_2 N0_3
+ SEL0_1 SEL0_2 SEL0_5 SEL0_6 SEL0_7 BANK0_A BANK0_B NBANK0_A NBANK0_B VDD VSS tomquad_sequencer_path
XP90 P90 P270 SEL90_4 Q90_1 SEL90_3 Q90_3 N90_0 N90_1 N90_2 N90_3
+ SEL90_1 SEL90_2 SEL90_5 SEL90_6 SEL90_7 BANK90_A BANK90_B NBANK90_A NBANK90_B VDD VSS tomquad_sequencer_path
XP180 P180 P0 SEL180_4 Q180_1 SEL180_3 Q180_3 N180_0 N180_1 N180_2 N180_3
+ SEL180_1 SEL180_2 SEL180_5 SEL180_6 SEL180_7 BANK180_A BANK180_B NBANK180_A NBANK180_B VDD VSS tomquad_sequencer_path
XP270 P270 P90 SEL270_4 Q270_1 SEL270_3 Q270_3 N270_0 N270_1 N270_2 N270_3
+ SEL270_1 SEL270_2 SEL270_5 SEL270_6 SEL270_7 BANK270_A BANK270_B NBANK270_A NBANK270_B VDD VSS tomquad_sequencer_path

* unit 0 selects: exactly state 0 on the leading paths, since it also holds the lagging counter
XS0_0 SEL0_4 Q0_3 SEL0_0 VDD VSS tomquad_sequencer_nor wp=4u wn=2u      $ 60 fF of select gates
XS90_0 SEL90_4 Q90_3 SEL90_0 VDD VSS tomquad_sequencer_nor wp=4u wn=2u   $ 60 fF of select gates
XS180_0 SEL180_4 SEL180_0 VDD VSS tomquad_sequencer_inv wp=4u wn=2u      $ 60 fF, bank A is parked in states 5 to 7
XS270_0 SEL270_4 SEL270_0 VDD VSS tomquad_sequencer_inv wp=4u wn=2u      $ 60 fF, bank A is parked in states 5 to 7

* evaluate and reset from the lagging counters
XRI Q180_1 N180_1 SEL180_3 SEL180_7 NBANK180_A NBANK180_B EVIA EVIB RSTIA RSTIB VDD VSS tomquad_sequencer_readout
XRQ Q270_1 N270_1 SEL270_3 SEL270_7 NBANK270_A NBANK270_B EVQA EVQB RSTQA RSTQB VDD VSS tomquad_sequencer_readout

* sample strobe, high in P270 states 1, 2, 5 and 6 (Q0 xor Q2), so it rises in both pairs' share
* states. The counter steps while P90 is high; a latch open while P270 is high passes the decoded
* level at the next P270 edge, so both rising edges of a frame come through the same devices at the
* same phase edge, whichever flop output changed.
XMSA1 SX SEL270_4 SA VDD sg13_lv_pmos w=2u l=0.13u   $ series pair, drives the latch alone
XMSA2 SA SEL270_7 VDD VDD sg13_lv_pmos w=2u l=0.13u  $ series pair
XMSB1 SX N270_0 SB VDD sg13_lv_pmos w=2u l=0.13u     $ series pair
XMSB2 SB SEL270_3 VDD VDD sg13_lv_pmos w=2u l=0.13u  $ series pair
XMSC1 SX SEL270_4 SC VSS sg13_lv_nmos w=1u l=0.13u   $ series pair
XMSC2 SC SEL270_3 VSS VSS sg13_lv_nmos w=1u l=0.13u  $ series pair
XMSD1 SX N270_0 SD VSS sg13_lv_nmos w=1u l=0.13u     $ series pair
XMSD2 SD SEL270_7 VSS VSS sg13_lv_nmos w=1u l=0.13u  $ series pair
XLS SX P270 P90 NSTRB VDD VSS tomquad_sequencer_latch
XSTRB NSTRB STRB VDD VSS tomquad_sequencer_inv wp=6u wn=3u   $ the pin and its wire, about 0.1 pF
.ends tomquad_sequencer

* Four-bit Johnson counter: 0000 1000 1100 1110 1111 0111 0011 0001
.subckt tomquad_sequencer_counter CLOCK START RESET Q0 Q1 Q2 Q3 N0 N1 N2 N3 VDD VSS
XF0 N3 CLOCK START Q0 N0 VDD VSS tomquad_sequencer_flop
XF1 Q0 CLOCK RESET Q1 N1 VDD VSS tomquad_sequencer_flop
XF2 Q1 CLOCK RESET Q2 N2 VDD VSS tomquad_sequencer_flop
XF3 Q2 CLOCK RESET Q3 N3 VDD VSS tomquad_sequencer_flop
.ends tomquad_sequencer_counter

* TSPC rising-edge flop with asynchronous reset (Q low)
.subckt tomquad_sequencer_flop D CLOCK RESET Q QB VDD VSS
* input stage, X = not D while the clock is low
XM1 A D VDD VDD sg13_lv_pmos w=1u l=0.13u         $ minimum, 1.25 ns to settle
XM2 X CLOCK A VDD sg13_lv_pmos w=1u l=0.13u       $ minimum
XM3 X D VSS VSS sg13_lv_nmos w=0.5u l=0.13u       $ minimum
* precharge stage, Y = D after the rising edge
XM4 C RESET VDD VDD sg13_lv_pmos w=1u l=0.13u     $ in series with the precharge, same size
XM5 Y CLOCK C VDD sg13_lv_pmos w=1u l=0.13u       $ precharges 6 um of gate in half a period
XM6 Y X B VSS sg13_lv_nmos w=1u l=0.13u           $ evaluate stack
XM7 B CLOCK VSS VSS sg13_lv_nmos w=1u l=0.13u     $ evaluate stack
* reset holds Y low, so QB high
XM8 Y RESET VSS VSS sg13_lv_nmos w=1u l=0.13u     $ wins against the precharge
* output stage, QB = not Y while the clock is high
XM9 QB Y VDD VDD sg13_lv_pmos w=3u l=0.13u        $ QB also feeds up to three gates
XM10 QB CLOCK E VSS sg13_lv_nmos w=3u l=0.13u     $ stack, as the pull-up
XM11 E Y VSS VSS sg13_lv_nmos w=3u l=0.13u        $ stack, as the pull-up
* Q drives a select line (60 fF) besides the decode
XM12 Q QB VDD VDD sg13_lv_pmos w=6u l=0.13u       $ twice the nmos
XM13 Q QB VSS VSS sg13_lv_nmos w=3u l=0.13u       $ about 100 fF in under 100 ps at tt
.ends tomquad_sequencer_flop

* One path's selects and its bank lines. Bank A integrates in states 0 to 3 and bank B in 4 to 7, and
* a select need only be exact within its own bank's states, since the other bank's plates are parked.
* Units 3 and 4 take Q2 and Q0 directly.
.subckt tomquad_sequencer_path PHASE OPPOSITE Q0 Q1 Q2 Q3 N0 N1 N2 N3 SEL1 SEL2 SEL5 SEL6 SEL7
+ BANKA BANKB NBANKA NBANKB VDD VSS
XS1 N0 Q1 SEL1 VDD VSS tomquad_sequencer_nor wp=4u wn=2u    $ 60 fF of select gates
XS2 N1 Q2 SEL2 VDD VSS tomquad_sequencer_nor wp=4u wn=2u    $ 60 fF of select gates
XS5 Q0 N1 SEL5 VDD VSS tomquad_sequencer_nor wp=4u wn=2u    $ 60 fF of select gates
XS6 Q1 SEL7 SEL6 VDD VSS tomquad_sequencer_nor wp=4u wn=2u  $ 60 fF of select gates
XS7 Q2 SEL7 VDD VSS tomquad_sequencer_inv wp=6u wn=3u       $ 60 fF of select gates and the readout gates

* The handover is decided one state ahead and released by the phase edge. Q2 is the value that Q3
* takes at the next step; latches open during the own window hold it through the opposite window.
* The leaving bank's line falls on the own phase's falling edge, two gates on, while the arriving
* bank's line waits for Q3 itself, so the counter flop's delay is the gap before the other bank's
* plates are parked (PARK of a bank is the other bank's BANK line).
XLA Q2 PHASE OPPOSITE LN VDD VSS tomquad_sequencer_latch   $ LN = not Q2 of the state before
XLB N2 PHASE OPPOSITE LQ VDD VSS tomquad_sequencer_latch   $ LQ = Q2 of the state before
* NBANKA = not ((LN or PHASE) and N3), NBANKB = not ((LQ or PHASE) and Q3)
XBA1 LN PHASE N3 NBANKA VDD VSS tomquad_sequencer_oai                     $ also drives the EV gate
XBA2 NBANKA BANKA VDD VSS tomquad_sequencer_inv wp=16u wn=8u ngp=4 ngn=2  $ 0.2 pF, BANK and PARK gates
XBB1 LQ PHASE Q3 NBANKB VDD VSS tomquad_sequencer_oai                     $ also drives the EV gate
XBB2 NBANKB BANKB VDD VSS tomquad_sequencer_inv wp=16u wn=8u ngp=4 ngn=2  $ 0.2 pF, BANK and PARK gates
.ends tomquad_sequencer_path

* Evaluate in states 4 to 6 (bank A) or 0 to 2 (bank B), reset in state 6 or 2. Each EV line is
* enabled by the complement of the lagging path's other bank line, so it starts only after both
* banks of the pair have left the inputs.
.subckt tomquad_sequencer_readout Q1 N1 Q2 N2 NBANKA NBANKB EVA EVB RSTA RSTB VDD VSS
XEVA N2 NBANKB EVA VDD VSS tomquad_sequencer_nor wp=12u wn=3u ngp=2     $ four 20 um EV gates, 0.1 pF
XEVB Q2 NBANKA EVB VDD VSS tomquad_sequencer_nor wp=12u wn=3u ngp=2     $ four 20 um EV gates, 0.1 pF
XRSTA Q1 N2 RSTA VDD VSS tomquad_sequencer_nor wp=16u wn=4u ngp=4       $ four 40 um RST gates, 0.2 pF
XRSTB N1 Q2 RSTB VDD VSS tomquad_sequencer_nor wp=16u wn=4u ngp=4       $ four 40 um RST gates, 0.2 pF
.ends tomquad_sequencer_readout

.subckt tomquad_sequencer_nor A B Y VDD VSS wp=4u wn=2u ngp=1 ngn=1
XM1 M A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ngp}
XM2 Y B M VDD sg13_lv_pmos w={wp} l=0.13u ng={ngp}
XM3 Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn}
XM4 Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn}
.ends tomquad_sequencer_nor

.subckt tomquad_sequencer_inv A Y VDD VSS wp=2u wn=1u ngp=1 ngn=1
XM1 Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ngp}
XM2 Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn}
.ends tomquad_sequencer_inv

* Clocked-CMOS latch, Y = not D while PHASE is high and OPPOSITE low; Y is held on its gates for the
* opposite window, 625 ps.
.subckt tomquad_sequencer_latch D PHASE OPPOSITE Y VDD VSS
XM1 M D VDD VDD sg13_lv_pmos w=2u l=0.13u         $ settles within the own window
XM2 Y OPPOSITE M VDD sg13_lv_pmos w=2u l=0.13u    $ small load on the phase line
XM3 Y PHASE N VSS sg13_lv_nmos w=1u l=0.13u       $ small load on the phase line
XM4 N D VSS VSS sg13_lv_nmos w=1u l=0.13u         $ settles within the own window
.ends tomquad_sequencer_latch

* Y = not ((A or B) and C). When the phase B falls with A low, the series pair lifts Y: that is the
* leaving edge, so the pair is wide.
.subckt tomquad_sequencer_oai A B C Y VDD VSS
XM1 M A VDD VDD sg13_lv_pmos w=8u l=0.13u    $ leaving edge into about 60 fF
XM2 Y B M VDD sg13_lv_pmos w=8u l=0.13u      $ leaving edge into about 60 fF
XM3 Y C VDD VDD sg13_lv_pmos w=4u l=0.13u    $ only holds the line once the counter has stepped
XM4 Y C K VSS sg13_lv_nmos w=6u l=0.13u      $ arriving edge, in series
XM5 K A VSS VSS sg13_lv_nmos w=6u l=0.13u    $ arriving edge, in series
XM6 K B VSS VSS sg13_lv_nmos w=2u l=0.13u    $ only holds the line during the own window
.ends tomquad_sequencer_oai
