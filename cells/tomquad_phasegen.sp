* tomquad_phasegen: duty-trimmed 1.6 GHz clock, divide-by-two and the four 800 MHz phase drivers

.subckt tomquad_phasegen CKIN RSTB DUTY4 DUTY3 DUTY2 DUTY1 DUTY0 P0 P90 P180 P270 CK CKB RSTQ VDD VSS

* input inverter
* A fanout near three into the 36 um of clock switches keeps its edge fast. A slow edge here moves
* the duty with temperature, and the code is fused at 27 C.
XMI1 cki CKIN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
* twice the nmos for a balanced threshold
XMI2 cki CKIN VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6

* slew-rate-controlled duty adjuster
* The slope of sra is set by rppd resistors, so that the step in duty moves less over the corners
* than it did with transistor banks.
* The pull-down bank takes the DUTY bits on nmos switches and the pull-up bank the same bits on
* pmos switches, so a code adds exactly what it removes on the other edge.
* clock switches, wide so that the resistors alone set the slope
XMS1 sra cki srn VSS sg13_lv_nmos w=12u l=0.13u ng=6
* clock switch, twice the nmos
XMS2 sra cki srp VDD sg13_lv_pmos w=24u l=0.13u ng=12
* fixed pull-down, 62 units of 25 kohm keep the step near linear in code
XRN0 srn VSS VSS rppd w=3u l=4.7u
* fixed pull-up, 47 units, set by simulation so that code 16 balances the whole clock path
XRP0 srp VDD VSS rppd w=3u l=6.2u
* binary pull-down units behind the DUTY switches, each switch well below its resistor
* DUTY0, one unit
XRN1 srn rn1 VSS rppd w=0.5u l=48.7u
* switch, about 2 kohm against 25 kohm
XMN1 rn1 DUTY0 VSS VSS sg13_lv_nmos w=1u l=0.13u
* DUTY1, two units
XRN2 srn rn2 VSS rppd w=0.5u l=24.3u
* switch, a sixth of its resistor
XMN2 rn2 DUTY1 VSS VSS sg13_lv_nmos w=1u l=0.13u
* DUTY2, four units
XRN3 srn rn3 VSS rppd w=1u l=24.3u
* switch, a third of its resistor, the same size keeps the layout regular
XMN3 rn3 DUTY2 VSS VSS sg13_lv_nmos w=1u l=0.13u
* DUTY3, eight units
XRN4 srn rn4 VSS rppd w=1u l=12.2u
* switch, scaled with its resistor
XMN4 rn4 DUTY3 VSS VSS sg13_lv_nmos w=2u l=0.13u
* DUTY4, sixteen units
XRN5 srn rn5 VSS rppd w=2u l=12.2u
* switch, scaled with its resistor
XMN5 rn5 DUTY4 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* binary pull-up units, on for the zero bits
* DUTY0, one unit
XRP1 srp rp1 VSS rppd w=0.5u l=48.7u
* switch, twice the nmos switch
XMP1 rp1 DUTY0 VDD VDD sg13_lv_pmos w=2u l=0.13u
* DUTY1, two units
XRP2 srp rp2 VSS rppd w=0.5u l=24.3u
* switch, twice the nmos switch
XMP2 rp2 DUTY1 VDD VDD sg13_lv_pmos w=2u l=0.13u
* DUTY2, four units
XRP3 srp rp3 VSS rppd w=1u l=24.3u
* switch, twice the nmos switch
XMP3 rp3 DUTY2 VDD VDD sg13_lv_pmos w=2u l=0.13u
* DUTY3, eight units
XRP4 srp rp4 VSS rppd w=1u l=12.2u
* switch, twice the nmos switch
XMP4 rp4 DUTY3 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
* DUTY4, sixteen units
XRP5 srp rp5 VSS rppd w=2u l=12.2u
* switch, twice the nmos switch
XMP5 rp5 DUTY4 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
* slope capacitor, 30 fF beside about 40 fF of device load, sets the step
XCS sra VSS cap_cmim w=4.47u l=4.47u
* restoring inverter, sharpens the slope before the splitter so later thresholds matter little
XMS3 srb sra VSS VSS sg13_lv_nmos w=2.5u l=0.13u
* twice the nmos
XMS4 srb sra VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2

* CK and CKB splitter and drivers
* CKB takes three inverters and CK a pass gate plus two, and the pass gate stands in for the
* missing inverter delay. Both sides taper by about four into the divider, the reset flops, the
* monitor's averages and the wire (about 125 fF a net with 40 fF of wire).
* first CKB inverter, same drive as the pass gate
XMB1 ckb1 srb VSS VSS sg13_lv_nmos w=1.5u l=0.13u
* pmos set for equal CK and CKB crossings
XMB2 ckb1 srb VDD VDD sg13_lv_pmos w=3.8u l=0.13u ng=2
* pass gate, always on, sized for the delay of the inverter beside it
XMA1 srb VDD cka VSS sg13_lv_nmos w=1.75u l=0.13u
* pmos half of the pass gate
XMA2 srb VSS cka VDD sg13_lv_pmos w=2.5u l=0.13u
* CK predriver
XMA3 ckc cka VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
* twice the nmos
XMA4 ckc cka VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
* CKB predriver, the same
XMB3 ckb2 ckb1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
* twice the nmos
XMB4 ckb2 ckb1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
* CK driver, four times the predriver
XMA5 CK ckc VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6
* twice the nmos
XMA6 CK ckc VDD VDD sg13_lv_pmos w=24u l=0.13u ng=12
* CKB driver, the same
XMB5 CKB ckb2 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6
* twice the nmos
XMB6 CKB ckb2 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=12
* cross-coupled pair, a quarter of the driver, pulls the CK and CKB crossings together
XMX1 CKB CK VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
* twice the nmos
XMX2 CKB CK VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
* mirror of the other half
XMX3 CK CKB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
* twice the nmos
XMX4 CK CKB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2

* reset retiming, set while RSTB is low
* The second flop takes the CK falling edge, so RSTQ falls while the master is opaque and the
* first M edge comes exactly on a CK rising edge at every corner.
XF1 VSS rsq1 CK CKB rsts RSTB VDD VSS tomquad_phasegen_setflop
XF2 rsq1 rsq2 CKB CK rsts RSTB VDD VSS tomquad_phasegen_setflop
* set for the flop masters, minimum size
XMR5 rsts RSTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* twice the nmos
XMR6 rsts RSTB VDD VDD sg13_lv_pmos w=1u l=0.13u
* reset inverter for the nand gate alone, the flop output itself resets the nor gate
XMR1 rstn rsq2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
* twice the nmos
XMR2 rstn rsq2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
* RSTQ buffer, kept off the divider's reset path
XMR3 rsqb rsq2 VSS VSS sg13_lv_nmos w=1u l=0.13u
* twice the nmos
XMR4 rsqb rsq2 VDD VDD sg13_lv_pmos w=2u l=0.13u
* RSTQ driver, loaded by the sequencer
XMR7 RSTQ rsqb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* twice the nmos
XMR8 RSTQ rsqb VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4

* master latch, transparent while CK is high, M on mq and not M on mqb
XLM mq mqb md mdb CK CKB VDD VSS tomquad_phasegen_latch
* slave latch, transparent while CK is low, S on sq and not S on sqb
XLS sq sqb sd sdb CKB CK VDD VSS tomquad_phasegen_latch

* master data, not S, forced to 0 during reset
* Only the master is forced. The slave then copies M = 0, and a reset released while CK is low
* leaves M at 0 until the next CK rising edge.
XGM1 md sq rsq2 VDD VSS tomquad_phasegen_nor
XGM2 mdb sqb rstn VDD VSS tomquad_phasegen_nand
* slave data, M and not M, through the same gates so that both latches see equal drive
XGS1 sd mqb VSS VDD VSS tomquad_phasegen_nor
XGS2 sdb mq VDD VDD VSS tomquad_phasegen_nand

* phase drivers, four inverters each
XD0 mq P0 VDD VSS tomquad_phasegen_driver
XD180 mqb P180 VDD VSS tomquad_phasegen_driver
XD90 sq P90 VDD VSS tomquad_phasegen_driver
XD270 sqb P270 VDD VSS tomquad_phasegen_driver

.ends tomquad_phasegen

* Static latch with complementary data. The pass gates overdrive a weak cross-coupled pair.
.subckt tomquad_phasegen_latch Q QB D DB EN ENB VDD VSS
* pass gate, strong against the keeper, and wide for matching because the monitor can't see a delay
* between the master and the slave
XM1 D EN Q VSS sg13_lv_nmos w=3u l=0.13u ng=2
* pmos half, twice the nmos
XM2 D ENB Q VDD sg13_lv_pmos w=6u l=0.13u ng=2
* pass gate of the complement, same as the true side
XM3 DB EN QB VSS sg13_lv_nmos w=3u l=0.13u ng=2
* pmos half, twice the nmos
XM4 DB ENB QB VDD sg13_lv_pmos w=6u l=0.13u ng=2
* keeper, a fifth of the nmos pass gate and longer so the pass gates win
XM5 Q QB VSS VSS sg13_lv_nmos w=0.6u l=0.2u
* keeper pmos, weak for the same reason
XM6 Q QB VDD VDD sg13_lv_pmos w=0.6u l=0.2u
* keeper of the complement, same as above
XM7 QB Q VSS VSS sg13_lv_nmos w=0.6u l=0.2u
* keeper pmos of the complement
XM8 QB Q VDD VDD sg13_lv_pmos w=0.6u l=0.2u
.ends tomquad_phasegen_latch

* Two-input nor, drives one pass gate of the master
.subckt tomquad_phasegen_nor Y A B VDD VSS
* pull-down on the data input, drives a pass gate into the latch, wide for matching
XM1 Y A VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
* pull-down on the reset input
XM2 Y B VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
* series pull-up on the reset input, twice for the stack
XM3 mid B VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
* data pmos next to the output, same input load as the nand
XM4 Y A mid VDD sg13_lv_pmos w=6u l=0.13u ng=2
.ends tomquad_phasegen_nor

* Two-input nand, the complement of the nor above
.subckt tomquad_phasegen_nand Y A B VDD VSS
* data nmos next to the output, twice for the stack, same input load as the nor
XM1 Y A mid VSS sg13_lv_nmos w=6u l=0.13u ng=2
* series pull-down on the reset input
XM2 mid B VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
* pull-up on the data input
XM3 Y A VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
* pull-up on the reset input
XM4 Y B VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
.ends tomquad_phasegen_nand

* Phase driver, four inverters
* The edges are limited by the slope into the last stage more than by its size, so the taper ends
* at about two.
.subckt tomquad_phasegen_driver A Y VDD VSS
* first stage
* The first two stages set most of a phase's delay mismatch, which the monitor can't see, so they
* are twice the width that speed alone needs.
XM1 b A VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
* twice the nmos
XM2 b A VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
* second stage
XM3 c b VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6
* twice the nmos
XM4 c b VDD VDD sg13_lv_pmos w=24u l=0.13u ng=12
* third stage
XM5 d c VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12
* twice the nmos
XM6 d c VDD VDD sg13_lv_pmos w=48u l=0.13u ng=24
* output stage, 38 to 39 ps at ss_cold and 20 to 22 ps at ff_cold into four PHASE switches, four flop
* clocks and 50 fF
XM7 Y d VSS VSS sg13_lv_nmos w=50u l=0.13u ng=25
* 2.7 times the nmos, so that rising and falling edges match
XM8 Y d VDD VDD sg13_lv_pmos w=135u l=0.13u ng=50
.ends tomquad_phasegen_driver

* Flop on the CK rising edge with an asynchronous set, Q = 1 while SET is high and SETB low
.subckt tomquad_phasegen_setflop D Q CK CKB SET SETB VDD VSS
* master pass gate, open while CK is low
XM1 D CKB n1 VSS sg13_lv_nmos w=1u l=0.13u
* pmos half
XM2 D CK n1 VDD sg13_lv_pmos w=1u l=0.13u
* master nor, forces the stored bit to 1 during set
XM3 n2 n1 VSS VSS sg13_lv_nmos w=1u l=0.13u
* pull-down on the set input
XM4 n2 SET VSS VSS sg13_lv_nmos w=1u l=0.13u
* series pull-up on set, wide for a fast release at ss_hot
XM5 m5 SET VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
* series pull-up on data
XM6 n2 n1 m5 VDD sg13_lv_pmos w=4u l=0.13u ng=2
* master feedback inverter, weak
XM7 n1f n2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* weak pmos
XM8 n1f n2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* master feedback gate, closed while CK is high
XM9 n1f CK n1 VSS sg13_lv_nmos w=0.3u l=0.13u
* pmos half
XM10 n1f CKB n1 VDD sg13_lv_pmos w=0.3u l=0.13u
* slave pass gate, open while CK is high
XM11 n2 CK n3 VSS sg13_lv_nmos w=1u l=0.13u
* pmos half
XM12 n2 CKB n3 VDD sg13_lv_pmos w=1u l=0.13u
* slave nand, drives the next flop or the reset gates
XM13 Q n3 m13 VSS sg13_lv_nmos w=4u l=0.13u ng=2
* series nmos on the set input
XM14 m13 SETB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* nand pull-up on data
XM15 Q n3 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
* nand pull-up on set
XM16 Q SETB VDD VDD sg13_lv_pmos w=1.5u l=0.13u
* slave feedback inverter, weak
XM17 n3f Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* weak pmos
XM18 n3f Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* slave feedback gate, closed while CK is low
XM19 n3f CKB n3 VSS sg13_lv_nmos w=0.3u l=0.13u
* pmos half
XM20 n3f CK n3 VDD sg13_lv_pmos w=0.3u l=0.13u
.ends tomquad_phasegen_setflop
