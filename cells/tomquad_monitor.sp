* tomquad_monitor: CK duty against a dead zone of 0.5 % of duty, from RC averages of CK and CKB

.subckt tomquad_monitor CK CKB MON_HI MON_LO VDD VSS

* CK average, two poles near 25 MHz, then a divider to about 3/8 VDD for the pmos input pairs
* The divider keeps 0.75 of the average, so the comparators' offset counts 1.3 times at the average
* instead of twice. Its resistors are scaled so that the tap sees the same 30 kohm as before and the
* averages settle as fast.
* first pole, 20 kohm, wide for matching between the CK and CKB sides
XR1K CK a1k VSS rppd w=2u l=154u
* 0.3 pF, with the pole above leaves about 0.2 mV of ripple
XC1K a1k VSS cap_cmim w=14.1u l=14.1u
* second pole, same as the first
XR2K a1k a2k VSS rppd w=2u l=154u
* same as the first capacitor
XC2K a2k VSS cap_cmim w=14.1u l=14.1u
* top of the divider, about 1 % of its 120 kohm with the contact resistance, sets the dead zone
XRTK a2k a3k VSS rppd w=2u l=7.65u
* rest of the divider, common mode at about 0.45 V
XRBK a3k VSS VSS rppd w=2u l=914u

* CKB average, the same network
* first pole
XR1B CKB a1b VSS rppd w=2u l=154u
* first capacitor
XC1B a1b VSS cap_cmim w=14.1u l=14.1u
* second pole
XR2B a1b a2b VSS rppd w=2u l=154u
* second capacitor
XC2B a2b VSS cap_cmim w=14.1u l=14.1u
* top of the divider
XRTB a2b a3b VSS rppd w=2u l=7.65u
* rest of the divider
XRBB a3b VSS VSS rppd w=2u l=914u

* bias, about 40 uA from a resistor, no reference is needed because only the offset matters
* mirror reference, long for matching with the tails
XMB1 pb pb VDD VDD sg13_lv_pmos w=4u l=1u
* 15 kohm sets about 40 uA at 1.2 V
XRB pb VSS VSS rppd w=1u l=57.7u

* MON_HI when 0.99 avg(CK) is above avg(CKB), so the CK duty is above 1/1.99
XCH a3k a2b MON_HI pb VDD VSS tomquad_monitor_comparator
* MON_LO when 0.99 avg(CKB) is above avg(CK)
XCL a3b a2k MON_LO pb VDD VSS tomquad_monitor_comparator

.ends tomquad_monitor

* Continuous-time comparator, output high when INP is above INN
.subckt tomquad_monitor_comparator INP INN OUT PB VDD VSS
* tail, one mirror unit
XM5 tail PB VDD VDD sg13_lv_pmos w=4u l=1u
* input pair, 160 um2 each, about as much gate as the 30 kohm averages can settle behind
XM1 d1 INP tail VDD sg13_lv_pmos w=40u l=4u ng=8
* other half of the pair
XM2 d2 INN tail VDD sg13_lv_pmos w=40u l=4u ng=8
* mirror load, 512 um2 and a low gm/I, since its mismatch was as large as the pair's at 128 um2
XM3 d1 d1 VSS VSS sg13_lv_nmos w=16u l=32u
* mirror output
XM4 d2 d1 VSS VSS sg13_lv_nmos w=16u l=32u
* gain stage, twice the load so that it takes the full mirror current at balance
XM6 o2 d2 VSS VSS sg13_lv_nmos w=16u l=16u ng=2
* current source of the gain stage, one mirror unit
XM7 o2 PB VDD VDD sg13_lv_pmos w=4u l=1u
* output inverter, minimum size
XM8 OUT o2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* pmos of the inverter
XM9 OUT o2 VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends tomquad_monitor_comparator
