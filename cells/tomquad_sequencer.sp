* tomquad_sequencer: unit select, share and clear timing of the array, and the strobe

* Each path's counter steps on the falling edge of its own phase (the rising edge of the opposite
* one), so its selects change while its window switches are open. EV and CLEAR of a pair come from
* the lagging counter (P180, P270), so both paths have finished the bank's fourth window.

.subckt tomquad_sequencer P0 P90 P180 P270 RSTQ
+ SEL0_0 SEL0_1 SEL0_2 SEL0_3 SEL0_4 SEL0_5 SEL0_6 SEL0_7
+ SEL90_0 SEL90_1 SEL90_2 SEL90_3 SEL90_4 SEL90_5 SEL90_6 SEL90_7
+ SEL180_0 SEL180_1 SEL180_2 SEL180_3 SEL180_4 SEL180_5 SEL180_6 SEL180_7
+ SEL270_0 SEL270_1 SEL270_2 SEL270_3 SEL270_4 SEL270_5 SEL270_6 SEL270_7
+ EVIA EVIB EVQA EVQB CLEARI CLEARQ STRB VDD VSS

* counters, each clocked by its complementary phase
* P180's first flop is held while P0's counter is in state 0, and P270's while P90's is, so each
* pair starts in order. The phases restart after a reset with P180 rising 312 ps before P270, so
* P90's counter always steps after P0's. A hold on P90 would have to release within those 312 ps,
* and at ss_cold it did not, which left the Q pair a state behind the I pair.
XC0 P180 RSTQ RSTQ Q0_0 Q0_1 Q0_2 Q0_3 N0_0 N0_1 N0_2 N0_3 VDD VSS tomquad_sequencer_counter
XC90 P270 RSTQ RSTQ Q90_0 Q90_1 Q90_2 Q90_3 N90_0 N90_1 N90_2 N90_3 VDD VSS tomquad_sequencer_counter
XC180 P0 ZERO0 RSTQ Q180_0 Q180_1 Q180_2 Q180_3 N180_0 N180_1 N180_2 N180_3 VDD VSS tomquad_sequencer_counter
XC270 P90 ZERO90 RSTQ Q270_0 Q270_1 Q270_2 Q270_3 N270_0 N270_1 N270_2 N270_3 VDD VSS tomquad_sequencer_counter
XZ0 Q0_0 Q0_3 ZERO0 VDD VSS tomquad_sequencer_nor
XZ90 Q90_0 Q90_3 ZERO90 VDD VSS tomquad_sequencer_nor

* selects
XS0 Q0_0 Q0_1 Q0_2 Q0_3 N0_0 N0_1 N0_2 N0_3
+ SEL0_0 SEL0_1 SEL0_2 SEL0_3 SEL0_4 SEL0_5 SEL0_6 SEL0_7 FREE0_3 FREE0_7 VDD VSS tomquad_sequencer_selects
XS90 Q90_0 Q90_1 Q90_2 Q90_3 N90_0 N90_1 N90_2 N90_3
+ SEL90_0 SEL90_1 SEL90_2 SEL90_3 SEL90_4 SEL90_5 SEL90_6 SEL90_7 FREE90_3 FREE90_7 VDD VSS tomquad_sequencer_selects
XS180 Q180_0 Q180_1 Q180_2 Q180_3 N180_0 N180_1 N180_2 N180_3
+ SEL180_0 SEL180_1 SEL180_2 SEL180_3 SEL180_4 SEL180_5 SEL180_6 SEL180_7 FREE180_3 FREE180_7 VDD VSS tomquad_sequencer_selects
XS270 Q270_0 Q270_1 Q270_2 Q270_3 N270_0 N270_1 N270_2 N270_3
+ SEL270_0 SEL270_1 SEL270_2 SEL270_3 SEL270_4 SEL270_5 SEL270_6 SEL270_7 FREE270_3 FREE270_7 VDD VSS tomquad_sequencer_selects

* share and clear
XRI Q180_1 Q180_2 Q180_3 N180_1 N180_2 N180_3 FREE180_3 FREE180_7 Q0_1 Q0_3 N0_1 N0_3 EVIA EVIB CLEARI VDD VSS
+ tomquad_sequencer_readout
XRQ Q270_1 Q270_2 Q270_3 N270_1 N270_2 N270_3 FREE270_3 FREE270_7 Q90_1 Q90_3 N90_1 N90_3 EVQA EVQB CLEARQ VDD VSS
+ tomquad_sequencer_readout

* sample strobe, high in P270 states 1, 2, 5 and 6 (Q0 xor Q2), so it rises in both pairs' share
* states. The counter steps while P90 is high; a latch open while P270 is high passes the decoded
* level at the next P270 edge, so both rising edges of a frame come through the same devices at the
* same phase edge, whichever flop output changed.
XMSA1 SX Q270_0 SA VDD sg13_lv_pmos w=2u l=0.13u   $ series pair, drives the latch alone
XMSA2 SA N270_2 VDD VDD sg13_lv_pmos w=2u l=0.13u  $ series pair
XMSB1 SX N270_0 SB VDD sg13_lv_pmos w=2u l=0.13u   $ series pair
XMSB2 SB Q270_2 VDD VDD sg13_lv_pmos w=2u l=0.13u  $ series pair
XMSC1 SX Q270_0 SC VSS sg13_lv_nmos w=1u l=0.13u   $ series pair
XMSC2 SC Q270_2 VSS VSS sg13_lv_nmos w=1u l=0.13u  $ series pair
XMSD1 SX N270_0 SD VSS sg13_lv_nmos w=1u l=0.13u   $ series pair
XMSD2 SD N270_2 VSS VSS sg13_lv_nmos w=1u l=0.13u  $ series pair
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
XM1 A D VDD VDD sg13_lv_pmos w=2u l=0.13u         $ holds X against the evaluate stack
XM2 X CLOCK A VDD sg13_lv_pmos w=2u l=0.13u
XM3 X D VSS VSS sg13_lv_nmos w=1u l=0.13u
* precharge stage, Y = D after the rising edge
XM4 C RESET VDD VDD sg13_lv_pmos w=2u l=0.13u     $ in series with the precharge, same size
XM5 Y CLOCK C VDD sg13_lv_pmos w=2u l=0.13u       $ precharges Y within 300 ps of a released hold
XM6 Y X B VSS sg13_lv_nmos w=2u l=0.13u           $ evaluate stack, sets the clock to QB rise
XM7 B CLOCK VSS VSS sg13_lv_nmos w=2u l=0.13u     $ evaluate stack
* reset holds Y low, so QB high
XM8 Y RESET VSS VSS sg13_lv_nmos w=1u l=0.13u     $ wins against the precharge
* output stage, QB = not Y while the clock is high
XM9 QB Y VDD VDD sg13_lv_pmos w=10u l=0.13u       $ five gates, and holds QB up while Y falls
XM10 QB CLOCK E VSS sg13_lv_nmos w=3u l=0.13u     $ stack, as the pull-up
XM11 E Y VSS VSS sg13_lv_nmos w=3u l=0.13u        $ stack, as the pull-up
XM12 Q QB VDD VDD sg13_lv_pmos w=8u l=0.13u       $ up to five gates and the next flop
XM13 Q QB VSS VSS sg13_lv_nmos w=6u l=0.13u       $ Q3 falling starts units 0 and 4
.ends tomquad_sequencer_flop

* One path's eight selects, each high in its own state alone, from two adjacent bits. A NAND and a
* driver give each line a single-device edge both ways. QB of a flop moves one inverter before Q, so
* on the steps where a bit rises the next select could rise before the last one falls. Inside a bank
* that only moves charge between two units of the same sum, but across the banks it would move part
* of one sample into the next, so units 0 and 4 also wait for the decode of the select before them
* (FREE7, FREE3). That select falls one driver after its decode and units 0 and 4 rise a NAND3 and
* a driver after it, which keeps the break-before-make without waiting for the line itself.
.subckt tomquad_sequencer_selects Q0 Q1 Q2 Q3 N0 N1 N2 N3
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 FREE3 FREE7 VDD VSS
XD0 N0 N3 FREE7 D0 VDD VSS tomquad_sequencer_nand3 wp=3u wn=10u
XD1 Q0 N1 D1 VDD VSS tomquad_sequencer_nand wp=3u wn=3u
XD2 Q1 N2 D2 VDD VSS tomquad_sequencer_nand wp=3u wn=3u
XD3 Q2 N3 FREE3 VDD VSS tomquad_sequencer_nand wp=6u wn=5u   $ also drives unit 4 and EV
XD4 Q0 Q3 FREE3 D4 VDD VSS tomquad_sequencer_nand3 wp=3u wn=10u
XD5 N0 Q1 D5 VDD VSS tomquad_sequencer_nand wp=3u wn=3u
XD6 N1 Q2 D6 VDD VSS tomquad_sequencer_nand wp=3u wn=3u
XD7 N2 Q3 FREE7 VDD VSS tomquad_sequencer_nand wp=6u wn=5u   $ also drives unit 0 and EV
XB0 D0 SEL0 VDD VSS tomquad_sequencer_inv wp=20u wn=6u ngp=4 ngn=2   $ the latest select, 90 % before the window
XB1 D1 SEL1 VDD VSS tomquad_sequencer_inv wp=16u wn=6u ngp=4 ngn=2   $ two 20 um select gates and the line, 90 % before the window
XB2 D2 SEL2 VDD VSS tomquad_sequencer_inv wp=16u wn=6u ngp=4 ngn=2   $ two 20 um select gates and the line, 90 % before the window
XB3 FREE3 SEL3 VDD VSS tomquad_sequencer_inv wp=8u wn=10u ngp=2 ngn=2 $ falls fast ahead of unit 4, rises early in its state
XB4 D4 SEL4 VDD VSS tomquad_sequencer_inv wp=20u wn=6u ngp=4 ngn=2   $ the latest select, 90 % before the window
XB5 D5 SEL5 VDD VSS tomquad_sequencer_inv wp=16u wn=6u ngp=4 ngn=2   $ two 20 um select gates and the line, 90 % before the window
XB6 D6 SEL6 VDD VSS tomquad_sequencer_inv wp=16u wn=6u ngp=4 ngn=2   $ two 20 um select gates and the line, 90 % before the window
XB7 FREE7 SEL7 VDD VSS tomquad_sequencer_inv wp=8u wn=10u ngp=2 ngn=2 $ falls fast ahead of unit 0, rises early in its state
.ends tomquad_sequencer_selects

* Share bank A in the lagging counter's states 4 to 6 (Q2 and Q3) and bank B in 0 to 2 (N2 and N3).
* EV also waits for the decode of the lagging path's last select of the bank (LFREE3, LFREE7), since
* N3 rises one inverter before Q3 falls. Its NAND3 stays small, because LFREE also starts units 0
* and 4 of the lagging path, and EV has time to spare.
* CLEAR is on where both counters of the pair are in states 2, 3, 6 or 7 (Q1 xor Q3): it resets the
* shared bank in state 6 (or 2) with EV still on, holds the share node at VREF after EV opens, and
* opens when the leading counter steps, half a period before the next bank's EV closes.
.subckt tomquad_sequencer_readout LQ1 LQ2 LQ3 LN1 LN2 LN3 LFREE3 LFREE7 DQ1 DQ3 DN1 DN3 EVA EVB CLEAR VDD VSS
XEA LQ2 LQ3 LFREE3 NEVA VDD VSS tomquad_sequencer_nand3
XEB LN2 LN3 LFREE7 NEVB VDD VSS tomquad_sequencer_nand3
XDA NEVA EVA VDD VSS tomquad_sequencer_inv wp=24u wn=12u ngp=6 ngn=3   $ sixteen 12 um EV gates and the line, 0.45 pF
XDB NEVB EVB VDD VSS tomquad_sequencer_inv wp=24u wn=12u ngp=6 ngn=3   $ sixteen 12 um EV gates and the line, 0.45 pF
XXL LQ1 LN3 LN1 LQ3 SAMEL VDD VSS tomquad_sequencer_aoi
XXD DQ1 DN3 DN1 DQ3 SAMED VDD VSS tomquad_sequencer_aoi
XCN SAMEL SAMED WANTED VDD VSS tomquad_sequencer_nor
XCI WANTED NCLEAR VDD VSS tomquad_sequencer_inv wp=6u wn=3u
XCD NCLEAR CLEAR VDD VSS tomquad_sequencer_inv wp=24u wn=12u ngp=6 ngn=3   $ two 90 um clear gates and the line, 0.3 pF
.ends tomquad_sequencer_readout

.subckt tomquad_sequencer_nor A B Y VDD VSS wp=4u wn=2u
XM1 M A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XM2 Y B M VDD sg13_lv_pmos w={wp} l=0.13u
XM3 Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XM4 Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends tomquad_sequencer_nor

.subckt tomquad_sequencer_nand A B Y VDD VSS wp=2u wn=2u
XM1 Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XM2 Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XM3 Y A M VSS sg13_lv_nmos w={wn} l=0.13u
XM4 M B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends tomquad_sequencer_nand

.subckt tomquad_sequencer_nand3 A B C Y VDD VSS wp=2u wn=3u
XM1 Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XM2 Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XM3 Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u
XM4 Y A M VSS sg13_lv_nmos w={wn} l=0.13u
XM5 M B K VSS sg13_lv_nmos w={wn} l=0.13u
XM6 K C VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends tomquad_sequencer_nand3

* Y = not ((A and B) or (C and D))
.subckt tomquad_sequencer_aoi A B C D Y VDD VSS
XM1 M A VDD VDD sg13_lv_pmos w=4u l=0.13u
XM2 M B VDD VDD sg13_lv_pmos w=4u l=0.13u
XM3 Y C M VDD sg13_lv_pmos w=4u l=0.13u
XM4 Y D M VDD sg13_lv_pmos w=4u l=0.13u
XM5 Y A K VSS sg13_lv_nmos w=2u l=0.13u
XM6 K B VSS VSS sg13_lv_nmos w=2u l=0.13u
XM7 Y C L VSS sg13_lv_nmos w=2u l=0.13u
XM8 L D VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends tomquad_sequencer_aoi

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
