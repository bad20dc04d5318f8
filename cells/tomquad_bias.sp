* tomquad bias: VBN mirror reference and VCMA

.subckt tomquad_bias IBIAS VCMA VBN VDD VSS

* VBN reference, eight units of w=2.5u l=0.5u at 12.5 uA each
XMREF IBIAS IBIAS VSS VSS sg13_lv_nmos w=20u l=0.5u ng=8   $ eight VBN units, 100 uA
XRVB IBIAS VBN VSS rppd w=0.5u l=19u                       $ 10 kohm, filter with the decap
XCVB VBN VSS cap_cmim w=25.8u l=25.8u                       $ 1 pF

* VCMA at VDD/2, the Gm's common-mode target
* It only reaches the CMFB pair's gate, since the array resets to its own VREF.
XRCT VDD VCMA VSS rppd w=1u l=65u       $ 17 kohm, 35 uA through the pair
XRCB VCMA VSS VSS rppd w=1u l=65u       $ 17 kohm
XCCA VCMA VSS cap_cmim w=36.5u l=36.5u  $ 2 pF, holds VCMA against supply and clock coupling

.ends tomquad_bias
