* tomquad_top: receive channel, wiring only

.subckt tomquad_top RFP RFN CKIN RSTB IBIAS DUTY4 DUTY3 DUTY2 DUTY1 DUTY0
+ OIP OIN OQP OQN STRB MON_HI MON_LO VDDCK VDDMON VDDBIAS VDDGM VDDSEQ VDDBUF VSS

* Each block has its own supply pin, so the chip can keep the clock and logic currents off the Gm's
* supply, and a bench can read each block's power.

* The phase generator and monitor come first, so that they take the first mismatch draws of a seed,
* as they do in the trim search, which simulates them alone.
XPHASE CKIN RSTB DUTY4 DUTY3 DUTY2 DUTY1 DUTY0 P0 P90 P180 P270 CK CKB RSTQ VDDCK VSS tomquad_phasegen

XMON CK CKB MON_HI MON_LO VDDMON VSS tomquad_monitor

XBIAS IBIAS VCMA VBN VREF VDDBIAS VSS tomquad_bias

XGM RFP RFN IOP ION IQP IQN VCMA VBN CMFB CMFB VDDGM VSS tomquad_gm

XSEQ P0 P90 P180 P270 RSTQ
+ SEL0_0 SEL0_1 SEL0_2 SEL0_3 SEL0_4 SEL0_5 SEL0_6 SEL0_7
+ SEL90_0 SEL90_1 SEL90_2 SEL90_3 SEL90_4 SEL90_5 SEL90_6 SEL90_7
+ SEL180_0 SEL180_1 SEL180_2 SEL180_3 SEL180_4 SEL180_5 SEL180_6 SEL180_7
+ SEL270_0 SEL270_1 SEL270_2 SEL270_3 SEL270_4 SEL270_5 SEL270_6 SEL270_7
+ EVIA EVIB EVQA EVQB CLEARI CLEARQ STRB VDDSEQ VSS tomquad_sequencer

XARRAY IOP ION IQP IQN P0 P90 P180 P270
+ SEL0_0 SEL0_1 SEL0_2 SEL0_3 SEL0_4 SEL0_5 SEL0_6 SEL0_7
+ SEL90_0 SEL90_1 SEL90_2 SEL90_3 SEL90_4 SEL90_5 SEL90_6 SEL90_7
+ SEL180_0 SEL180_1 SEL180_2 SEL180_3 SEL180_4 SEL180_5 SEL180_6 SEL180_7
+ SEL270_0 SEL270_1 SEL270_2 SEL270_3 SEL270_4 SEL270_5 SEL270_6 SEL270_7
+ EVIA EVIB EVQA EVQB CLEARI CLEARQ
+ XIP XIN XQP XQN RSTQ VREF VSS tomquad_array

XBUF XIP XIN XQP XQN OIP OIN OQP OQN VBN VDDBUF VSS tomquad_buffer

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
