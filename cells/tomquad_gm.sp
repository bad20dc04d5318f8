* tomquad transconductor: degenerated complementary inverter halves with split I and Q drains and CMFB

.subckt tomquad_gm RFP RFN IOP ION IQP IQN VCMA VBN CMO CMG VDD VSS

* input termination, 20 kohm differential
* The match inductor's loss and the pair's own input conductance (the drain load seen through the
* gate-drain capacitance) terminate the input, so R_T only sets the DC level and stays out of the noise.
XRTP RFP RTC VSS rppd w=1u l=38.7u      $ 10 kohm, half of R_T
XRTN RFN RTC VSS rppd w=1u l=38.7u      $ 10 kohm, half of R_T
XRTG RTC VSS VSS rppd w=2u l=0.8u       $ 100 ohm, sets the DC level of RFP and RFN

* gate coupling and bias, side A (RFP drives ION and IQN)
* At 3 pF the coupling keeps the drain's feedback through the gate-drain capacitance off r_out.
XCNA RFP GNA cap_cmim w=44.7u l=44.7u   $ 3 pF, over twenty times the NMOS gates
XCPA RFP GPA cap_cmim w=44.7u l=44.7u   $ 3 pF, over ten times the PMOS gates
XRNA GNA VGN VSS rppd w=0.5u l=39u      $ 20 kohm, far above R_T
XRPA GPA CMG VSS rppd w=0.5u l=39u      $ 20 kohm, far above R_T

* gate coupling and bias, side B (RFN drives IOP and IQP)
XCNB RFN GNB cap_cmim w=44.7u l=44.7u   $ 3 pF
XCPB RFN GPB cap_cmim w=44.7u l=44.7u   $ 3 pF
XRNB GNB VGN VSS rppd w=0.5u l=39u      $ 20 kohm
XRPB GPB CMG VSS rppd w=0.5u l=39u      $ 20 kohm

* degenerated inverter halves, one NMOS and one PMOS on each output
* Each device returns to its rail through its own rppd, which drops about 25 mV. The devices are wider
* and shorter than an undegenerated half would be, to win that drop back in vdss at 1.08 V, 105 C, and
* the degeneration brings back the r_out that the shorter channel loses. The NMOS gates copy a replica's
* current, and the CMFB sets the PMOS gates to match it.
XNAI ION GNA SNAI VSS sg13_lv_nmos w=40u l=0.25u ng=8   $ 0.45 mA at 11 uA/um, low vdsat
XNAQ IQN GNA SNAQ VSS sg13_lv_nmos w=40u l=0.25u ng=8   $ 0.45 mA at 11 uA/um, low vdsat
XNBI IOP GNB SNBI VSS sg13_lv_nmos w=40u l=0.25u ng=8   $ 0.45 mA at 11 uA/um, low vdsat
XNBQ IQP GNB SNBQ VSS sg13_lv_nmos w=40u l=0.25u ng=8   $ 0.45 mA at 11 uA/um, low vdsat
XPAI ION GPA SPAI VDD sg13_lv_pmos w=80u l=0.15u ng=16  $ 0.45 mA at 6 uA/um, low vdsat
XPAQ IQN GPA SPAQ VDD sg13_lv_pmos w=80u l=0.15u ng=16  $ 0.45 mA at 6 uA/um, low vdsat
XPBI IOP GPB SPBI VDD sg13_lv_pmos w=80u l=0.15u ng=16  $ 0.45 mA at 6 uA/um, low vdsat
XPBQ IQP GPB SPBQ VDD sg13_lv_pmos w=80u l=0.15u ng=16  $ 0.45 mA at 6 uA/um, low vdsat
XRNAI SNAI VSS VSS rppd w=8u l=1.5u     $ about 55 ohm, G falls by 1.7 at tt
XRNAQ SNAQ VSS VSS rppd w=8u l=1.5u     $ about 55 ohm, G falls by 1.7 at tt
XRNBI SNBI VSS VSS rppd w=8u l=1.5u     $ about 55 ohm, G falls by 1.7 at tt
XRNBQ SNBQ VSS VSS rppd w=8u l=1.5u     $ about 55 ohm, G falls by 1.7 at tt
XRPAI VDD SPAI VSS rppd w=8u l=1.5u     $ about 55 ohm, G falls by 1.7 at tt
XRPAQ VDD SPAQ VSS rppd w=8u l=1.5u     $ about 55 ohm, G falls by 1.7 at tt
XRPBI VDD SPBI VSS rppd w=8u l=1.5u     $ about 55 ohm, G falls by 1.7 at tt
XRPBQ VDD SPBQ VSS rppd w=8u l=1.5u     $ about 55 ohm, G falls by 1.7 at tt

* NMOS gate bias
* A small amplifier sets VGN so that the replica carries its current with its drain at VCMA, where the
* halves' drains sit. A diode-connected replica at VGN ran 7 to 13 % under the halves by DIBL.
XMBS VBNP VBN VSS VSS sg13_lv_nmos w=5u l=0.5u ng=2    $ two VBN units, as the CMO diode's at balance
XMBD VBNP VBNP VDD VDD sg13_lv_pmos w=3.5u l=0.2u      $ copy of the CMO diode
XMBC RD VBNP VDD VDD sg13_lv_pmos w=7u l=0.2u ng=2     $ 50 uA into the replica
XMRN RD VGN SRN VSS sg13_lv_nmos w=5u l=0.25u         $ NMOS half over 8
XRRN SRN VSS VSS rppd w=1u l=1.5u                       $ degeneration times 8
XMRA RX RD RS VSS sg13_lv_nmos w=5u l=1u               $ replica drain against VCMA
XMRB VGN VCMA RS VSS sg13_lv_nmos w=5u l=1u
XMRL RX RX VDD VDD sg13_lv_pmos w=2u l=0.5u            $ mirror load
XMRM VGN RX VDD VDD sg13_lv_pmos w=2u l=0.5u
XTRA RS VBN VSS VSS sg13_lv_nmos w=2.5u l=0.5u         $ one VBN unit
XCGN VGN VSS cap_cmim w=51.6u l=51.6u                   $ 4 pF, the amplifier's dominant pole

* common-mode sense
XRSA IOP CMS VSS rppd w=0.5u l=77u      $ 40 kohm, light load on r_out
XRSB ION CMS VSS rppd w=0.5u l=77u      $ 40 kohm
XRSC IQP CMS VSS rppd w=0.5u l=77u      $ 40 kohm
XRSD IQN CMS VSS rppd w=0.5u l=77u      $ 40 kohm
XCSA CMS VSS cap_cmim w=5.8u l=5.8u     $ 50 fF, kept small for the loop's phase margin

* CMFB amplifier
* A rise of CMS takes current from the CMO diode on both sides of the pair, so CMO rises and the PMOS
* halves back off. At balance the pair's halves cancel and the diode carries the fixed sink alone.
XMFA CMO VCMA FS VSS sg13_lv_nmos w=10u l=1u           $ weak inversion, low input level at 1.08 V
XMFB FB CMS FS VSS sg13_lv_nmos w=10u l=1u             $ weak inversion, low input level at 1.08 V
XMFL FB FB VDD VDD sg13_lv_pmos w=3.5u l=0.2u          $ mirror diode, drain near CMO
XMFM CMO FB VDD VDD sg13_lv_pmos w=3.5u l=0.2u         $ returns the other half into CMO
XTF FS VBN VSS VSS sg13_lv_nmos w=10u l=0.5u ng=4 $ pair tail
XMFF CMO VBN VSS VSS sg13_lv_nmos w=5u l=0.5u ng=2     $ two VBN units
XMDI CMO CMO SDI VDD sg13_lv_pmos w=5u l=0.15u         $ PMOS half over 16
XRDI VDD SDI VSS rppd w=0.5u l=1.5u                     $ degeneration times 16

.ends tomquad_gm
