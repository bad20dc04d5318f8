* tomquad_array: four-path charge sampler, charge-sharing FIR and I/Q cross-connection

.subckt tomquad_array IOP ION IQP IQN P0 P90 P180 P270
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
+ XIP XIN XQP XQN VCMA VSHIFT VDD VSS

* I paths: P0 and P180 cross-connected
XP0P IOP XIP P0 P180
+ SEL0_0 SEL0_1 SEL0_2 SEL0_3 SEL0_4 SEL0_5 SEL0_6 SEL0_7
+ NSEL0_0 NSEL0_1 NSEL0_2 NSEL0_3 NSEL0_4 NSEL0_5 NSEL0_6 NSEL0_7
+ EVIA NEVIA EVIB NEVIB RSTIA NRSTIA RSTIB NRSTIB LIFTIA NLIFTIA LIFTIB NLIFTIB
+ VCMA VSHIFT VDD VSS tomquad_array_side
XP0N ION XIN P0 P180
+ SEL0_0 SEL0_1 SEL0_2 SEL0_3 SEL0_4 SEL0_5 SEL0_6 SEL0_7
+ NSEL0_0 NSEL0_1 NSEL0_2 NSEL0_3 NSEL0_4 NSEL0_5 NSEL0_6 NSEL0_7
+ EVIA NEVIA EVIB NEVIB RSTIA NRSTIA RSTIB NRSTIB LIFTIA NLIFTIA LIFTIB NLIFTIB
+ VCMA VSHIFT VDD VSS tomquad_array_side
XP180P IOP XIN P180 P0
+ SEL180_0 SEL180_1 SEL180_2 SEL180_3 SEL180_4 SEL180_5 SEL180_6 SEL180_7
+ NSEL180_0 NSEL180_1 NSEL180_2 NSEL180_3 NSEL180_4 NSEL180_5 NSEL180_6 NSEL180_7
+ EVIA NEVIA EVIB NEVIB RSTIA NRSTIA RSTIB NRSTIB LIFTIA NLIFTIA LIFTIB NLIFTIB
+ VCMA VSHIFT VDD VSS tomquad_array_side
XP180N ION XIP P180 P0
+ SEL180_0 SEL180_1 SEL180_2 SEL180_3 SEL180_4 SEL180_5 SEL180_6 SEL180_7
+ NSEL180_0 NSEL180_1 NSEL180_2 NSEL180_3 NSEL180_4 NSEL180_5 NSEL180_6 NSEL180_7
+ EVIA NEVIA EVIB NEVIB RSTIA NRSTIA RSTIB NRSTIB LIFTIA NLIFTIA LIFTIB NLIFTIB
+ VCMA VSHIFT VDD VSS tomquad_array_side

* Q paths: P90 and P270 cross-connected
XP90P IQP XQP P90 P270
+ SEL90_0 SEL90_1 SEL90_2 SEL90_3 SEL90_4 SEL90_5 SEL90_6 SEL90_7
+ NSEL90_0 NSEL90_1 NSEL90_2 NSEL90_3 NSEL90_4 NSEL90_5 NSEL90_6 NSEL90_7
+ EVQA NEVQA EVQB NEVQB RSTQA NRSTQA RSTQB NRSTQB LIFTQA NLIFTQA LIFTQB NLIFTQB
+ VCMA VSHIFT VDD VSS tomquad_array_side
XP90N IQN XQN P90 P270
+ SEL90_0 SEL90_1 SEL90_2 SEL90_3 SEL90_4 SEL90_5 SEL90_6 SEL90_7
+ NSEL90_0 NSEL90_1 NSEL90_2 NSEL90_3 NSEL90_4 NSEL90_5 NSEL90_6 NSEL90_7
+ EVQA NEVQA EVQB NEVQB RSTQA NRSTQA RSTQB NRSTQB LIFTQA NLIFTQA LIFTQB NLIFTQB
+ VCMA VSHIFT VDD VSS tomquad_array_side
XP270P IQP XQN P270 P90
+ SEL270_0 SEL270_1 SEL270_2 SEL270_3 SEL270_4 SEL270_5 SEL270_6 SEL270_7
+ NSEL270_0 NSEL270_1 NSEL270_2 NSEL270_3 NSEL270_4 NSEL270_5 NSEL270_6 NSEL270_7
+ EVQA NEVQA EVQB NEVQB RSTQA NRSTQA RSTQB NRSTQB LIFTQA NLIFTQA LIFTQB NLIFTQB
+ VCMA VSHIFT VDD VSS tomquad_array_side
XP270N IQN XQP P270 P90
+ SEL270_0 SEL270_1 SEL270_2 SEL270_3 SEL270_4 SEL270_5 SEL270_6 SEL270_7
+ NSEL270_0 NSEL270_1 NSEL270_2 NSEL270_3 NSEL270_4 NSEL270_5 NSEL270_6 NSEL270_7
+ EVQA NEVQA EVQB NEVQB RSTQA NRSTQA RSTQB NRSTQB LIFTQA NLIFTQA LIFTQB NLIFTQB
+ VCMA VSHIFT VDD VSS tomquad_array_side

* estimated wire loads of the output nodes, across the array
CXIP XIP VSS 100f
CXIN XIN VSS 100f
CXQP XQP VSS 100f
CXQN XQN VSS 100f
.ends tomquad_array

* One side of one path: window switch and two banks
.subckt tomquad_array_side IN SHARE PHASE NPHASE
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 NSEL0 NSEL1 NSEL2 NSEL3 NSEL4 NSEL5 NSEL6 NSEL7
+ EVA NEVA EVB NEVB RSTA NRSTA RSTB NRSTB LIFTA NLIFTA LIFTB NLIFTB VCMA VSHIFT VDD VSS
* window switch, wide because the signal current crosses it and the Gm drain must stay in its window
XMWN IN PHASE PATH VSS sg13_lv_nmos w=16u l=0.13u ng=4
XMWP IN NPHASE PATH VDD sg13_lv_pmos w=32u l=0.13u ng=8
* estimated wire load of the path node
CPATH PATH VSS 30f
XBANKA PATH SHARE SEL0 NSEL0 SEL1 NSEL1 SEL2 NSEL2 SEL3 NSEL3 EVA NEVA RSTA NRSTA LIFTA NLIFTA
+ VCMA VSHIFT VDD VSS tomquad_array_bank
XBANKB PATH SHARE SEL4 NSEL4 SEL5 NSEL5 SEL6 NSEL6 SEL7 NSEL7 EVB NEVB RSTB NRSTB LIFTB NLIFTB
+ VCMA VSHIFT VDD VSS tomquad_array_bank
.ends tomquad_array_side

* Four units on a common bottom plate
.subckt tomquad_array_bank PATH SHARE SEL0 NSEL0 SEL1 NSEL1 SEL2 NSEL2 SEL3 NSEL3
+ EV NEV RST NRST LIFT NLIFT VCMA VSHIFT VDD VSS
XU0 PATH SHARE SEL0 NSEL0 EV NEV RST NRST BOTTOM VCMA VDD VSS tomquad_array_unit
XU1 PATH SHARE SEL1 NSEL1 EV NEV RST NRST BOTTOM VCMA VDD VSS tomquad_array_unit
XU2 PATH SHARE SEL2 NSEL2 EV NEV RST NRST BOTTOM VCMA VDD VSS tomquad_array_unit
XU3 PATH SHARE SEL3 NSEL3 EV NEV RST NRST BOTTOM VCMA VDD VSS tomquad_array_unit
* bottom plates at VSS while the bank fills, about 30 ohm against the 3 pF bank
XMLOW BOTTOM NLIFT VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4
* bottom plates at VSHIFT for readout, 0.35 V so NMOS alone is strong enough
XMHIGH BOTTOM LIFT VSHIFT VSS sg13_lv_nmos w=20u l=0.13u ng=4
* estimated bottom-plate load, plate to substrate and wire
CBOTTOM BOTTOM VSS 150f
.ends tomquad_array_bank

* Unit capacitor with its select, evaluate and reset switches
.subckt tomquad_array_unit PATH SHARE SEL NSEL EV NEV RST NRST BOTTOM VCMA VDD VSS
* 0.75 pF, sets kT/C and the gain with the Gm
XC TOP BOTTOM cap_cmim w=22.36u l=22.36u
* select, small because eight of its junctions load the path node
XMSN PATH SEL TOP VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMSP PATH NSEL TOP VDD sg13_lv_pmos w=16u l=0.13u ng=4
* evaluate, top plates near 0.95 V so the PMOS carries most
XMEN TOP EV SHARE VSS sg13_lv_nmos w=4u l=0.13u
XMEP TOP NEV SHARE VDD sg13_lv_pmos w=16u l=0.13u ng=2
* reset to VCMA within 1.25 ns with bottom plate at VSS
XMRN TOP RST VCMA VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMRP TOP NRST VCMA VDD sg13_lv_pmos w=24u l=0.13u ng=4
* estimated wire load of the top plate
CTOP TOP VSS 10f
.ends tomquad_array_unit
