* tomquad transconductor: complementary current-reuse pair with split I and Q drains and CMFB

.subckt tomquad_gm RFP RFN IOP ION IQP IQN VCMA VBN CMO CMG VDD VSS

* input termination, 20 kohm differential
* The match inductor's loss and the pair's own input conductance (the drain load seen through the
* gate-drain capacitance) terminate the input, so R_T only sets the DC level and stays out of the noise.
XRTP RFP RTC VSS rppd w=1u l=38.7u      $ 10 kohm, half of R_T
XRTN RFN RTC VSS rppd w=1u l=38.7u      $ 10 kohm, half of R_T
XRTG RTC VSS VSS rppd w=2u l=0.8u       $ 100 ohm, sets the DC level of RFP and RFN

* gate coupling and bias, side A (RFP drives ION and IQN)
XCNA RFP GNA cap_cmim w=36.5u l=36.5u   $ 2 pF, ten times the NMOS gate
XCPA RFP GPA cap_cmim w=36.5u l=36.5u   $ 2 pF, ten times the PMOS gate
XRNA GNA VGN VSS rppd w=0.5u l=39u      $ 20 kohm, far above R_T
XRPA GPA VGP VSS rppd w=0.5u l=39u      $ 20 kohm, far above R_T

* gate coupling and bias, side B (RFN drives IOP and IQP)
XCNB RFN GNB cap_cmim w=36.5u l=36.5u   $ 2 pF, ten times the NMOS gate
XCPB RFN GPB cap_cmim w=36.5u l=36.5u   $ 2 pF, ten times the PMOS gate
XRNB GNB VGN VSS rppd w=0.5u l=39u      $ 20 kohm, far above R_T
XRPB GPB VGP VSS rppd w=0.5u l=39u      $ 20 kohm, far above R_T

* NMOS inputs, I and Q halves
XNAI ION GNA SNA VSS sg13_lv_nmos w=40u l=0.25u ng=8   $ 0.75 mA at about 19 uA/um, long for r_out
XNAQ IQN GNA SNA VSS sg13_lv_nmos w=40u l=0.25u ng=8   $ 0.75 mA at about 19 uA/um, long for r_out
XNBI IOP GNB SNB VSS sg13_lv_nmos w=40u l=0.25u ng=8   $ 0.75 mA at about 19 uA/um, long for r_out
XNBQ IQP GNB SNB VSS sg13_lv_nmos w=40u l=0.25u ng=8   $ 0.75 mA at about 19 uA/um, long for r_out

* PMOS inputs, I and Q halves
* Kept short, because the input capacitance sizes the match inductor, and its loss terminates the source.
XPAI ION GPA SPA VDD sg13_lv_pmos w=80u l=0.18u ng=10  $ 0.75 mA at about 9 uA/um
XPAQ IQN GPA SPA VDD sg13_lv_pmos w=80u l=0.18u ng=10  $ 0.75 mA at about 9 uA/um
XPBI IOP GPB SPB VDD sg13_lv_pmos w=80u l=0.18u ng=10  $ 0.75 mA at about 9 uA/um
XPBQ IQP GPB SPB VDD sg13_lv_pmos w=80u l=0.18u ng=10  $ 0.75 mA at about 9 uA/um

* degeneration, no DC through either
XRDN SNA SNB VSS rppd w=4u l=1.58u      $ 120 ohm, G above 3 mS within 0.5 dB compression
XRDP SPA SPB VSS rppd w=4u l=1.58u      $ 120 ohm, G above 3 mS within 0.5 dB compression

* tails
XTNA SNA VBN VSS VSS sg13_lv_nmos w=350u l=0.5u ng=140 $ 140 VBN units, 1.5 mA at 0.18 V
XTNB SNB VBN VSS VSS sg13_lv_nmos w=350u l=0.5u ng=140 $ 140 VBN units, 1.5 mA at 0.18 V
XTPA SPA CMG VDD VDD sg13_lv_pmos w=200u l=0.13u ng=40 $ 1.5 mA at 0.15 V across it
XTPB SPB CMG VDD VDD sg13_lv_pmos w=200u l=0.13u ng=40 $ 1.5 mA at 0.15 V across it

* NMOS gate bias
* A scaled input device sits 0.15 V above VSS, so the tails keep 0.15 V.
XMBS VBNP VBN VSS VSS sg13_lv_nmos w=2.5u l=0.5u       $ one VBN unit, 12.5 uA
XMBD VBNP VBNP VDD VDD sg13_lv_pmos w=4u l=0.5u        $ mirror diode
XMBC VGN VBNP VDD VDD sg13_lv_pmos w=4u l=0.5u         $ 12.5 uA into the replica
XMRN VGN VGN XRN VSS sg13_lv_nmos w=0.67u l=0.25u      $ input device over 120
XRRN XRN VSS VSS rppd w=0.5u l=23u                     $ 12 kohm, 0.15 V
XCGN VGN VSS cap_cmim w=25.8u l=25.8u                   $ 1 pF

* PMOS gate bias
XRRP VDD XRP VSS rppd w=0.5u l=23u                     $ 12 kohm, 0.15 V
XMRP VGP VGP XRP VDD sg13_lv_pmos w=1.33u l=0.18u      $ input device over 120
XMSP VGP VBN VSS VSS sg13_lv_nmos w=2.5u l=0.5u        $ one VBN unit, 12.5 uA
XCGP VGP VSS cap_cmim w=25.8u l=25.8u                   $ 1 pF

* common-mode sense
XRSA IOP CMS VSS rppd w=0.5u l=77u      $ 40 kohm, light load on r_out
XRSB ION CMS VSS rppd w=0.5u l=77u      $ 40 kohm
XRSC IQP CMS VSS rppd w=0.5u l=77u      $ 40 kohm
XRSD IQN CMS VSS rppd w=0.5u l=77u      $ 40 kohm
XCSA CMS VSS cap_cmim w=5.8u l=5.8u     $ 50 fF, kept small for the loop's phase margin

* CMFB amplifier
* A rise of CMS lowers the current in the CMO diode, so CMO rises and the PMOS tails back off.
XMFA CMO VCMA FS VSS sg13_lv_nmos w=5u l=1u            $ weak inversion, low input level at 1.08 V
XMFB FB CMS FS VSS sg13_lv_nmos w=5u l=1u              $ weak inversion, low input level at 1.08 V
XMFL FB FB VDD VDD sg13_lv_pmos w=1.5u l=0.13u         $ keeps the idle drain near CMO, so both halves split evenly
* The cascode holds the fixed sink at the NMOS tails' drain level, so the PMOS tails copy them. The pair
* tail has none, because the pair's sources sit near 0.13 V at ss and a cascode left the tail in triode.
XTF FS VBN VSS VSS sg13_lv_nmos w=5u l=0.5u ng=2       $ two VBN units
XMFF FC VBN VSS VSS sg13_lv_nmos w=15u l=0.5u ng=6     $ six VBN units, with half the pair tail seven
XMFC CMO VGN FC VSS sg13_lv_nmos w=3.43u l=0.25u       $ input device at the same current density

* CMO diode, a tail and input pair scaled by 1/20
* The replica input device holds the replica tail at the same 0.15 V as the real tails.
XMDT FDT CMO VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2   $ PMOS tail over 20, 7 VBN units
XMDI CMO VGP FDT VDD sg13_lv_pmos w=8u l=0.18u ng=1     $ PMOS input device over 20, same finger

.ends tomquad_gm
