* tomquad bias: VBN mirror reference, VCMA and VSHIFT

.subckt tomquad_bias IBIAS VCMA VSHIFT VBN VDD VSS

* VBN reference, eight units of w=2.5u l=0.5u at 12.5 uA each
XMREF IBIAS IBIAS VSS VSS sg13_lv_nmos w=20u l=0.5u ng=8   $ eight VBN units, 100 uA
XRVB IBIAS VBN VSS rppd w=0.5u l=19u                       $ 10 kohm, filter with the decap
XCVB VBN VSS cap_cmim w=25.8u l=25.8u                       $ 1 pF

* VCMA at VDD/2
* The resets return the units' charge here every frame, so the divider is kept at 400 ohm.
XRCT VDD VCMA VSS rppd w=2u l=6.1u      $ 800 ohm, 0.75 mA through the pair
XRCB VCMA VSS VSS rppd w=2u l=6.1u      $ 800 ohm
XCCA VCMA VSS cap_cmim w=57.7u l=57.7u  $ 5 pF, one of four
XCCB VCMA VSS cap_cmim w=57.7u l=57.7u  $ 5 pF
XCCC VCMA VSS cap_cmim w=57.7u l=57.7u  $ 5 pF
XCCD VCMA VSS cap_cmim w=57.7u l=57.7u  $ 5 pF

* VSHIFT, about 0.48 V at tt and 0.31 V at ss_cold (qpsk averages)
* Every lift draws about 0.3 mA on average into the bottom plates, which a divider can't supply, so an NMOS
* follower drives VSHIFT and the divider only sets its gate.
XRSGT VDD VSHIFTG VSS rppd w=0.5u l=11.5u $ 6 kohm, gate divider at 0.85 VDD
XRSGB VSHIFTG VSS VSS rppd w=0.5u l=65u   $ 34 kohm
XCSG VSHIFTG VSS cap_cmim w=25.8u l=25.8u $ 1 pF, holds the gate against the source's steps
XMSF VDD VSHIFTG VSHIFT VSS sg13_lv_nmos w=80u l=0.13u ng=16  $ sources the lift charge at a small VGS
XMSK VSHIFT VBN VSS VSS sg13_lv_nmos w=5u l=0.5u ng=2         $ two VBN units, keeps the follower on
XCSA VSHIFT VSS cap_cmim w=57.7u l=57.7u  $ 5 pF, one of two
XCSB VSHIFT VSS cap_cmim w=57.7u l=57.7u  $ 5 pF

.ends tomquad_bias
