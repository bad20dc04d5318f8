* tomquad_array: four-path charge sampler, charge-sharing FIR and I/Q cross-connection

.subckt tomquad_array IOP ION IQP IQN P0 P90 P180 P270
+ SEL0_0 SEL0_1 SEL0_2 SEL0_3 SEL0_4 SEL0_5 SEL0_6 SEL0_7
+ SEL90_0 SEL90_1 SEL90_2 SEL90_3 SEL90_4 SEL90_5 SEL90_6 SEL90_7
+ SEL180_0 SEL180_1 SEL180_2 SEL180_3 SEL180_4 SEL180_5 SEL180_6 SEL180_7
+ SEL270_0 SEL270_1 SEL270_2 SEL270_3 SEL270_4 SEL270_5 SEL270_6 SEL270_7
+ EVIA EVIB EVQA EVQB CLEARI CLEARQ
+ XIP XIN XQP XQN RSTQ VREF VSS

* coupling capacitors
* The lower plate, with the larger substrate parasitic, faces the Gm drain.
XCCIP AIP IOP cap_cmim w=51.6u l=51.6u   $ 4 pF, five units, so the drain swing adds little
XCCIN AIN ION cap_cmim w=51.6u l=51.6u   $ 4 pF, five units, so the drain swing adds little
XCCQP AQP IQP cap_cmim w=51.6u l=51.6u   $ 4 pF, five units, so the drain swing adds little
XCCQN AQN IQN cap_cmim w=51.6u l=51.6u   $ 4 pF, five units, so the drain swing adds little

* lower plates to substrate
CPLATEIP IOP VSS 20f
CPLATEIN ION VSS 20f
CPLATEQP IQP VSS 20f
CPLATEQN IQN VSS 20f

* array inputs, a short stub to two window switches
CWIREIP AIP VSS 20f
CWIREIN AIN VSS 20f
CWIREQP AQP VSS 20f
CWIREQN AQN VSS 20f

* Array inputs and share nodes held at VREF while the chip is in reset, so the coupling capacitors
* start charged to the drain level and the units start empty.
XMHOLDIP AIP RSTQ VREF VSS sg13_lv_nmos w=2u l=0.13u    $ 4 pF in about 2 ns, little junction
XMHOLDIN AIN RSTQ VREF VSS sg13_lv_nmos w=2u l=0.13u    $ 4 pF in about 2 ns, little junction
XMHOLDQP AQP RSTQ VREF VSS sg13_lv_nmos w=2u l=0.13u    $ 4 pF in about 2 ns, little junction
XMHOLDQN AQN RSTQ VREF VSS sg13_lv_nmos w=2u l=0.13u    $ 4 pF in about 2 ns, little junction
XMHOLDXIP XIP RSTQ VREF VSS sg13_lv_nmos w=2u l=0.13u
XMHOLDXIN XIN RSTQ VREF VSS sg13_lv_nmos w=2u l=0.13u
XMHOLDXQP XQP RSTQ VREF VSS sg13_lv_nmos w=2u l=0.13u
XMHOLDXQN XQN RSTQ VREF VSS sg13_lv_nmos w=2u l=0.13u

* I paths: P0 and P180 cross-connected
XP0P AIP XIP P0 SEL0_0 SEL0_1 SEL0_2 SEL0_3 SEL0_4 SEL0_5 SEL0_6 SEL0_7
+ EVIA EVIB RSTQ VREF VSS tomquad_array_side
XP0N AIN XIN P0 SEL0_0 SEL0_1 SEL0_2 SEL0_3 SEL0_4 SEL0_5 SEL0_6 SEL0_7
+ EVIA EVIB RSTQ VREF VSS tomquad_array_side
XP180P AIP XIN P180 SEL180_0 SEL180_1 SEL180_2 SEL180_3 SEL180_4 SEL180_5 SEL180_6 SEL180_7
+ EVIA EVIB RSTQ VREF VSS tomquad_array_side
XP180N AIN XIP P180 SEL180_0 SEL180_1 SEL180_2 SEL180_3 SEL180_4 SEL180_5 SEL180_6 SEL180_7
+ EVIA EVIB RSTQ VREF VSS tomquad_array_side

* Q paths: P90 and P270 cross-connected
XP90P AQP XQP P90 SEL90_0 SEL90_1 SEL90_2 SEL90_3 SEL90_4 SEL90_5 SEL90_6 SEL90_7
+ EVQA EVQB RSTQ VREF VSS tomquad_array_side
XP90N AQN XQN P90 SEL90_0 SEL90_1 SEL90_2 SEL90_3 SEL90_4 SEL90_5 SEL90_6 SEL90_7
+ EVQA EVQB RSTQ VREF VSS tomquad_array_side
XP270P AQP XQN P270 SEL270_0 SEL270_1 SEL270_2 SEL270_3 SEL270_4 SEL270_5 SEL270_6 SEL270_7
+ EVQA EVQB RSTQ VREF VSS tomquad_array_side
XP270N AQN XQP P270 SEL270_0 SEL270_1 SEL270_2 SEL270_3 SEL270_4 SEL270_5 SEL270_6 SEL270_7
+ EVQA EVQB RSTQ VREF VSS tomquad_array_side

* share reset, also holds the share nodes at VREF between readouts
XMCLEARIP XIP CLEARI VREF VSS sg13_lv_nmos w=90u l=0.13u ng=18   $ 13 ohm against eight units, residue under 1 %
XMCLEARIN XIN CLEARI VREF VSS sg13_lv_nmos w=90u l=0.13u ng=18   $ 13 ohm against eight units, residue under 1 %
XMCLEARQP XQP CLEARQ VREF VSS sg13_lv_nmos w=90u l=0.13u ng=18   $ 13 ohm against eight units, residue under 1 %
XMCLEARQN XQN CLEARQ VREF VSS sg13_lv_nmos w=90u l=0.13u ng=18   $ 13 ohm against eight units, residue under 1 %

* control line wires: a select line reaches two units, an EV line sixteen
CWSEL0_0 SEL0_0 VSS 40f
CWSEL0_1 SEL0_1 VSS 40f
CWSEL0_2 SEL0_2 VSS 40f
CWSEL0_3 SEL0_3 VSS 40f
CWSEL0_4 SEL0_4 VSS 40f
CWSEL0_5 SEL0_5 VSS 40f
CWSEL0_6 SEL0_6 VSS 40f
CWSEL0_7 SEL0_7 VSS 40f
CWSEL90_0 SEL90_0 VSS 40f
CWSEL90_1 SEL90_1 VSS 40f
CWSEL90_2 SEL90_2 VSS 40f
CWSEL90_3 SEL90_3 VSS 40f
CWSEL90_4 SEL90_4 VSS 40f
CWSEL90_5 SEL90_5 VSS 40f
CWSEL90_6 SEL90_6 VSS 40f
CWSEL90_7 SEL90_7 VSS 40f
CWSEL180_0 SEL180_0 VSS 40f
CWSEL180_1 SEL180_1 VSS 40f
CWSEL180_2 SEL180_2 VSS 40f
CWSEL180_3 SEL180_3 VSS 40f
CWSEL180_4 SEL180_4 VSS 40f
CWSEL180_5 SEL180_5 VSS 40f
CWSEL180_6 SEL180_6 VSS 40f
CWSEL180_7 SEL180_7 VSS 40f
CWSEL270_0 SEL270_0 VSS 40f
CWSEL270_1 SEL270_1 VSS 40f
CWSEL270_2 SEL270_2 VSS 40f
CWSEL270_3 SEL270_3 VSS 40f
CWSEL270_4 SEL270_4 VSS 40f
CWSEL270_5 SEL270_5 VSS 40f
CWSEL270_6 SEL270_6 VSS 40f
CWSEL270_7 SEL270_7 VSS 40f
CWEVIA EVIA VSS 105f
CWEVIB EVIB VSS 105f
CWEVQA EVQA VSS 105f
CWEVQB EVQB VSS 105f
CWCLEARI CLEARI VSS 11f
CWCLEARQ CLEARQ VSS 11f
CWP0 P0 VSS 17f
CWP90 P90 VSS 17f
CWP180 P180 VSS 17f
CWP270 P270 VSS 17f

* share nodes, wire across the array to the buffer
CXIP XIP VSS 165f
CXIN XIN VSS 165f
CXQP XQP VSS 165f
CXQN XQN VSS 165f
.ends tomquad_array

* One side of one path: its window switch, path node and eight units, units 0 to 3 read by EVA
* and 4 to 7 by EVB
.subckt tomquad_array_side IN SHARE PHASE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ EVA EVB RSTQ VREF VSS
XMW PATH PHASE IN VSS sg13_lv_nmos w=20u l=0.13u ng=4   $ at VREF, 48 ohm at ss_cold, with SEL about 0.1 kohm
XMHOLD PATH RSTQ VREF VSS sg13_lv_nmos w=2u l=0.13u     $ start-up only
XU0 PATH SHARE SEL0 EVA VSS tomquad_array_unit
XU1 PATH SHARE SEL1 EVA VSS tomquad_array_unit
XU2 PATH SHARE SEL2 EVA VSS tomquad_array_unit
XU3 PATH SHARE SEL3 EVA VSS tomquad_array_unit
XU4 PATH SHARE SEL4 EVB VSS tomquad_array_unit
XU5 PATH SHARE SEL5 EVB VSS tomquad_array_unit
XU6 PATH SHARE SEL6 EVB VSS tomquad_array_unit
XU7 PATH SHARE SEL7 EVB VSS tomquad_array_unit

* path node wire to eight units
CPATH PATH VSS 120f
.ends tomquad_array_side

* Unit capacitor, selected on its upper plate, lower plate on VSS
.subckt tomquad_array_unit PATH SHARE SEL EV VSS
XC TOP VSS cap_cmim w=22.36u l=22.36u                   $ 0.75 pF, sets kT/C and the gain with the Gm
XMSEL PATH SEL TOP VSS sg13_lv_nmos w=20u l=0.13u ng=4  $ at VREF, in series with W
XMEV SHARE EV TOP VSS sg13_lv_nmos w=12u l=0.13u ng=2   $ with CLEAR, residue under 1 % at ss_hot
CPLATE TOP VSS 14f                                      $ upper plate and wire, estimated
.ends tomquad_array_unit
