* Stand-ins for the array bench: ideal parts with known values. The test fills in @SERIES@ (the
* series path resistance) and @PHASE@ (the node that closes the path: PHASE, or VSS for a dead path).
.param vdd=1.2

* 1.5 fF/um2, so a 22.36 um unit is 0.75 pF and a 51.6 um coupling capacitor 3.994 pF
.subckt cap_cmim PLUS MINUS w=1u l=1u
C1 PLUS MINUS {1.5e-3*w*l}
.ends cap_cmim

* series path: a switch closed by BANK, the resistor under test, the unit, and a switch to VSS
* closed by @PHASE@, with 50 fF on the input, 2 fF on the top plate and 20 fF at the lower plate
.subckt tomquad_array_bank IN SHARE PHASE SEL0 SEL1 SEL2 SEL3 BANK PARK EV RST VREF VSS
B1 IN JOIN I=v(IN,JOIN)*v(BANK,VSS)*100
R1 JOIN TOP @SERIES@
C1 TOP PLATE 0.75p
Cin IN VSS 50f
Ctop TOP VSS 2f
Cplate PLATE VSS 20f
B2 PLATE VSS I=v(PLATE,VSS)*v(@PHASE@,VSS)*100
.ends tomquad_array_bank

* bias and Gm: a drain at 0.4 V through 100 kohm with 0.2 pF, 0.25 pF with the bench's wire
.subckt tomquad_bias IBIAS VCMA VBN VREF VDD VSS
R1 IBIAS VSS 1k
V1 VCMA VSS 0.44
V2 VBN VSS 0.4
V3 VREF VSS 0.1
.ends tomquad_bias
.subckt tomquad_gm RFP RFN IOP ION IQP IQN VCMA VBN CMO CMG VDD VSS
V1 LEVEL VSS 0.4
R1 IOP LEVEL 100k
R2 ION LEVEL 100k
R3 IQP LEVEL 100k
R4 IQN LEVEL 100k
C1 IOP VSS 0.2p
C2 ION VSS 0.2p
.ends tomquad_gm

* array: 0.5 pF on the input behind the coupling capacitor, and share nodes that RST returns to VREF
.subckt tomquad_array IOP ION IQP IQN P0 P90 P180 P270
+ SEL0_0 SEL0_1 SEL0_2 SEL0_3 SEL0_4 SEL0_5 SEL0_6 SEL0_7
+ SEL90_0 SEL90_1 SEL90_2 SEL90_3 SEL90_4 SEL90_5 SEL90_6 SEL90_7
+ SEL180_0 SEL180_1 SEL180_2 SEL180_3 SEL180_4 SEL180_5 SEL180_6 SEL180_7
+ SEL270_0 SEL270_1 SEL270_2 SEL270_3 SEL270_4 SEL270_5 SEL270_6 SEL270_7
+ BANK0_A BANK0_B BANK90_A BANK90_B BANK180_A BANK180_B BANK270_A BANK270_B
+ EVIA EVIB EVQA EVQB RSTIA RSTIB RSTQA RSTQB
+ XIP XIN XQP XQN RSTQ VREF VSS
XC1 AIP IOP cap_cmim w=51.6u l=51.6u
C1 AIP VSS 0.5p
R1 AIP VREF 1g
* share nodes, charged 10 mV and 4 mV above VREF at 27 ns, and returned by RST with a 1 ns time
* constant, so 1.09 ns of RST (the ramp counts half) leaves exp(-1.09) = 33.6 %
C2 XIP VSS 1p
C3 XIN VSS 1p
B2 XIP VREF I=v(XIP,VREF)*v(RSTIA,VSS)/1.2*1m
B3 XIN VREF I=v(XIN,VREF)*v(RSTIA,VSS)/1.2*1m
I2 VSS XIP PULSE(0 0.2m 27n 10p 10p 40p 1)
I3 VSS XIN PULSE(0 0.08m 27n 10p 10p 40p 1)
.ends tomquad_array
