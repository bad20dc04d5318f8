* tomquad_top: receive channel, wiring only

.subckt tomquad_top RFP RFN CKIN RSTB IBIAS DUTY4 DUTY3 DUTY2 DUTY1 DUTY0
+ OIP OIN OQP OQN STRB MON_HI MON_LO VDD VSS

XBIAS IBIAS VCMA VSHIFT VBN VDD VSS tomquad_bias

XGM RFP RFN IOP ION IQP IQN VCMA VBN CMFB CMFB VDD VSS tomquad_gm

XPHASE CKIN RSTB DUTY4 DUTY3 DUTY2 DUTY1 DUTY0 P0 P90 P180 P270 CK CKB RSTQ VDD VSS tomquad_phasegen

XMON CK CKB MON_HI MON_LO VDD VSS tomquad_monitor

XSEQ P0 P90 P180 P270 RSTQ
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
+ STRB VDD VSS tomquad_sequencer

XARRAY IOP ION IQP IQN P0 P90 P180 P270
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
+ XIP XIN XQP XQN VCMA VSHIFT VDD VSS tomquad_array

XBUF XIP XIN XQP XQN OIP OIN OQP OQN VBN VDD VSS tomquad_buffer

* estimated wire loads of the long nets
CWP0 P0 VSS 50f
CWP90 P90 VSS 50f
CWP180 P180 VSS 50f
CWP270 P270 VSS 50f
CWIOP IOP VSS 50f
CWION ION VSS 50f
CWIQP IQP VSS 50f
CWIQN IQN VSS 50f
CWCK CK VSS 20f
CWCKB CKB VSS 20f
.ends tomquad_top
