* Stand-ins for the array bench: ideal parts with known values, and the kit's MOS for the series path.
* The test fills in each value marked with @ on both sides.
.param vdd=1.2

* 1.5 fF/um2, so a 22.36 um unit is 0.75 pF and a 51.6 um coupling capacitor 3.994 pF
.subckt cap_cmim PLUS MINUS w=1u l=1u
C1 PLUS MINUS {1.5e-3*w*l}
.ends cap_cmim

* series path: the kit's window and select, unit 0 only
.subckt tomquad_array_side IN SHARE PHASE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ EVA EVB RSTQ VREF VSS
XMW PATH PHASE IN VSS sg13_lv_nmos w=@WINDOWW@ l=0.13u ng=@WINDOWNG@
XU0 PATH SHARE SEL0 EVA VSS tomquad_array_unit
.ends tomquad_array_side
.subckt tomquad_array_unit PATH SHARE SEL EV VSS
XC TOP VSS cap_cmim w=22.36u l=22.36u
XMSEL PATH SEL TOP VSS sg13_lv_nmos w=@SELW@ l=0.13u ng=@SELNG@
.ends tomquad_array_unit

* bias and Gm: drains at 0.4 V through 10 Mohm with @DRAIN@, 50 fF more from the bench's wire
* The Gm adds @EXTRA@ into the N drains in the first sample and into the P drains in the second,
* which turns the bench's P and N levels round.
.subckt tomquad_bias IBIAS VCMA VBN VREF VDD VSS
R1 IBIAS VSS 1k
V1 VCMA VSS 0.44
V2 VBN VSS 0.4
V3 VREF VSS 0.1
.ends tomquad_bias
.subckt tomquad_gm RFP RFN IOP ION IQP IQN VCMA VBN CMO CMG VDD VSS
R1 RFP VSS 1k
R2 RFN VSS 1k
V1 LEVEL VSS 0.4
R3 IOP LEVEL 10meg
R4 ION LEVEL 10meg
R5 IQP LEVEL 10meg
R6 IQN LEVEL 10meg
C1 IOP VSS @DRAIN@
C2 ION VSS @DRAIN@
C3 IQP VSS @DRAIN@
C4 IQN VSS @DRAIN@
I1 VSS ION PWL(0 0 {settle+1.5n} 0 {settle+1.51n} @EXTRA@ {settle+1.55n} @EXTRA@ {settle+1.56n} 0)
I2 VSS IQN PWL(0 0 {settle+1.5n} 0 {settle+1.51n} @EXTRA@ {settle+1.55n} @EXTRA@ {settle+1.56n} 0)
I3 VSS IOP PWL(0 0 {settle+2.15n} 0 {settle+2.16n} @EXTRA@ {settle+2.2n} @EXTRA@ {settle+2.21n} 0)
I4 VSS IQP PWL(0 0 {settle+2.15n} 0 {settle+2.16n} @EXTRA@ {settle+2.2n} @EXTRA@ {settle+2.21n} 0)
.ends tomquad_gm

* ideal switch, 0.1 S at the full gate level and 1 Tohm off
.subckt ideal_switch A B GATE VSS g=0.1
B1 A B I=({g}*v(GATE,VSS)/vdd + 1e-12)*v(A,B)
.ends ideal_switch

* array: @INPUT@ on each input behind the coupling capacitor, ideal switches and four units a side
.subckt tomquad_array IOP ION IQP IQN P0 P90 P180 P270
+ SEL0_0 SEL0_1 SEL0_2 SEL0_3 SEL0_4 SEL0_5 SEL0_6 SEL0_7
+ SEL90_0 SEL90_1 SEL90_2 SEL90_3 SEL90_4 SEL90_5 SEL90_6 SEL90_7
+ SEL180_0 SEL180_1 SEL180_2 SEL180_3 SEL180_4 SEL180_5 SEL180_6 SEL180_7
+ SEL270_0 SEL270_1 SEL270_2 SEL270_3 SEL270_4 SEL270_5 SEL270_6 SEL270_7
+ EVIA EVIB EVQA EVQB CLEARI CLEARQ
+ XIP XIN XQP XQN RSTQ VREF VSS
XCCIP AIP IOP cap_cmim w=51.6u l=51.6u
XCCIN AIN ION cap_cmim w=51.6u l=51.6u
XCCQP AQP IQP cap_cmim w=51.6u l=51.6u
XCCQN AQN IQN cap_cmim w=51.6u l=51.6u
CIP AIP VSS @INPUT@
CIN AIN VSS @INPUT@
CQP AQP VSS @INPUT@
CQN AQN VSS @INPUT@
XHIP AIP VREF RSTQ VSS ideal_switch
XHIN AIN VREF RSTQ VSS ideal_switch
XHQP AQP VREF RSTQ VSS ideal_switch
XHQN AQN VREF RSTQ VSS ideal_switch

XP0P AIP XIP P0 SEL0_1 SEL0_2 EVIA RSTQ VREF VSS ideal_side cpath=@PATH0@
XP0N AIN XIN P0 SEL0_1 SEL0_2 EVIA RSTQ VREF VSS ideal_side cpath=@PATH0@
XP180P AIP XIN P180 SEL180_1 SEL180_2 EVIA RSTQ VREF VSS ideal_side cpath=@PATH180@
XP180N AIN XIP P180 SEL180_1 SEL180_2 EVIA RSTQ VREF VSS ideal_side cpath=@PATH180@
XP90P AQP XQP P90 SEL90_1 SEL90_2 EVQA RSTQ VREF VSS ideal_side cpath=@PATH90@
XP90N AQN XQN P90 SEL90_1 SEL90_2 EVQA RSTQ VREF VSS ideal_side cpath=@PATH90@
XP270P AQP XQN P270 SEL270_1 SEL270_2 EVQA RSTQ VREF VSS ideal_side cpath=@PATH270@
XP270N AQN XQP P270 SEL270_1 SEL270_2 EVQA RSTQ VREF VSS ideal_side cpath=@PATH270@

* Share nodes: 2 pF and eight units of 0.75 pF, cleared with a 1 ns time constant
CXIP XIP VSS 2p
CXIN XIN VSS 2p
CXQP XQP VSS 2p
CXQN XQN VSS 2p
XCIP XIP VREF CLEARI VSS ideal_switch g=8m
XCIN XIN VREF CLEARI VSS ideal_switch g=8m
XCQP XQP VREF CLEARQ VSS ideal_switch g=8m
XCQN XQN VREF CLEARQ VSS ideal_switch g=8m
.ends tomquad_array

* one side of a path: window, path node, units 0 to 3 on EV
.subckt ideal_side IN SHARE PHASE SEL1 SEL2 EV RSTQ VREF VSS cpath=0.25p
XW IN PATH PHASE VSS ideal_switch
XHOLD PATH VREF RSTQ VSS ideal_switch
CPATH PATH VSS {cpath}
XU0 PATH SHARE VSS EV VSS ideal_unit
XU1 PATH SHARE SEL1 EV VSS ideal_unit
XU2 PATH SHARE SEL2 EV VSS ideal_unit
XU3 PATH SHARE VSS EV VSS ideal_unit
.ends ideal_side
.subckt ideal_unit PATH SHARE SEL EV VSS
XC TOP VSS cap_cmim w=22.36u l=22.36u
XSEL PATH TOP SEL VSS ideal_switch
XEV TOP SHARE EV VSS ideal_switch g=0.5
.ends ideal_unit
