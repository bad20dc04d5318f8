* tomquad bias: VBN mirror reference, VCMA and the array's VREF

.subckt tomquad_bias IBIAS VCMA VBN VREF VDD VSS

* VBN reference, eight units of w=2.5u l=0.5u at 12.5 uA each
XMREF IBIAS IBIAS VSS VSS sg13_lv_nmos w=20u l=0.5u ng=8   $ eight VBN units, 100 uA
XRVB IBIAS VBN VSS rppd w=0.5u l=19u                       $ 10 kohm, filter with the decap
XCVB VBN VSS cap_cmim w=25.8u l=25.8u                       $ 1 pF

* VCMA at VDD/2, the Gm's common-mode target
* It only reaches the CMFB pair's gate, since the array resets to its own VREF.
XRCT VDD VCMA VSS rppd w=1u l=65u       $ 17 kohm, 35 uA through the pair
XRCB VCMA VSS VSS rppd w=1u l=65u       $ 17 kohm
XCCA VCMA VSS cap_cmim w=36.5u l=36.5u  $ 2 pF, holds VCMA against supply and clock coupling

* array reference, placed beside the array
XVREF VBN VREF VDD VSS tomquad_vref

.ends tomquad_bias

* VREF, 0.1 V
* An NMOS follower sources the reset current and an rppd sinks it, 300 uA each way. The follower's
* gate sits one VGS above a replica's drop across an rppd, so the level tracks the threshold.
.subckt tomquad_vref VBN VREF VDD VSS
XMN PBIAS VBN VSS VSS sg13_lv_nmos w=2.5u l=0.5u           $ one VBN unit, 12.5 uA
XMPD PBIAS PBIAS VDD VDD sg13_lv_pmos w=5u l=0.5u          $ pmos unit
XMPR GATE PBIAS VDD VDD sg13_lv_pmos w=5u l=0.5u           $ 12.5 uA into the replica
XMR GATE GATE DROP VSS sg13_lv_nmos w=2u l=0.5u            $ replica, the follower over 24
XRR DROP VSS VSS rppd w=0.5u l=10u                          $ 6 kohm, 75 mV, the follower sits 25 mV higher by DIBL
XCG GATE VSS cap_cmim w=25.8u l=25.8u                       $ 1 pF, holds the follower gate
XMF VDD GATE VREF VSS sg13_lv_nmos w=48u l=0.5u ng=12      $ follower, 300 uA
XRS VREF VSS VSS rppd w=6u l=7.5u                           $ 330 ohm, 20 pF settles in about 3 ns
XCA VREF VSS cap_cmim w=57.7u l=57.7u                       $ 5 pF
XCB VREF VSS cap_cmim w=57.7u l=57.7u                       $ 5 pF
XCC VREF VSS cap_cmim w=57.7u l=57.7u                       $ 5 pF
XCD VREF VSS cap_cmim w=57.7u l=57.7u                       $ 5 pF, a reset joins 12 pF of banks
.ends tomquad_vref

