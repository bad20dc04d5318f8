* tomquad_array: four-path charge sampler, charge-sharing FIR and I/Q cross-connection

.subckt tomquad_array IOP ION IQP IQN P0 P90 P180 P270
+ SEL0_0 SEL0_1 SEL0_2 SEL0_3 SEL0_4 SEL0_5 SEL0_6 SEL0_7
+ SEL90_0 SEL90_1 SEL90_2 SEL90_3 SEL90_4 SEL90_5 SEL90_6 SEL90_7
+ SEL180_0 SEL180_1 SEL180_2 SEL180_3 SEL180_4 SEL180_5 SEL180_6 SEL180_7
+ SEL270_0 SEL270_1 SEL270_2 SEL270_3 SEL270_4 SEL270_5 SEL270_6 SEL270_7
+ BANK0_A BANK0_B BANK90_A BANK90_B BANK180_A BANK180_B BANK270_A BANK270_B
+ EVIA EVIB EVQA EVQB RSTIA RSTIB RSTQA RSTQB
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

* array input wires, to four banks each
CWIREIP AIP VSS 15f
CWIREIN AIN VSS 15f
CWIREQP AQP VSS 15f
CWIREQN AQN VSS 15f

* Array inputs and share nodes held at VREF while the chip is in reset, so the coupling capacitors
* start charged to the drain level and the banks start empty. Otherwise the first resets and windows
* pump the offset into VREF for tens of nanoseconds.
XMHOLDIP AIP RSTQ VREF VSS sg13_lv_nmos w=2u l=0.13u    $ 4 pF in about 2 ns, little junction
XMHOLDIN AIN RSTQ VREF VSS sg13_lv_nmos w=2u l=0.13u    $ 4 pF in about 2 ns, little junction
XMHOLDQP AQP RSTQ VREF VSS sg13_lv_nmos w=2u l=0.13u    $ 4 pF in about 2 ns, little junction
XMHOLDQN AQN RSTQ VREF VSS sg13_lv_nmos w=2u l=0.13u    $ 4 pF in about 2 ns, little junction
XMHOLDXIP XIP RSTQ VREF VSS sg13_lv_nmos w=2u l=0.13u   $ with EV on, two banks in about 2 ns
XMHOLDXIN XIN RSTQ VREF VSS sg13_lv_nmos w=2u l=0.13u   $ with EV on, two banks in about 2 ns
XMHOLDXQP XQP RSTQ VREF VSS sg13_lv_nmos w=2u l=0.13u   $ with EV on, two banks in about 2 ns
XMHOLDXQN XQN RSTQ VREF VSS sg13_lv_nmos w=2u l=0.13u   $ with EV on, two banks in about 2 ns

* I paths: P0 and P180 cross-connected
XP0P AIP XIP P0 SEL0_0 SEL0_1 SEL0_2 SEL0_3 SEL0_4 SEL0_5 SEL0_6 SEL0_7
+ BANK0_A BANK0_B EVIA EVIB RSTIA RSTIB VREF VSS tomquad_array_side
XP0N AIN XIN P0 SEL0_0 SEL0_1 SEL0_2 SEL0_3 SEL0_4 SEL0_5 SEL0_6 SEL0_7
+ BANK0_A BANK0_B EVIA EVIB RSTIA RSTIB VREF VSS tomquad_array_side
XP180P AIP XIN P180 SEL180_0 SEL180_1 SEL180_2 SEL180_3 SEL180_4 SEL180_5 SEL180_6 SEL180_7
+ BANK180_A BANK180_B EVIA EVIB RSTIA RSTIB VREF VSS tomquad_array_side
XP180N AIN XIP P180 SEL180_0 SEL180_1 SEL180_2 SEL180_3 SEL180_4 SEL180_5 SEL180_6 SEL180_7
+ BANK180_A BANK180_B EVIA EVIB RSTIA RSTIB VREF VSS tomquad_array_side

* Q paths: P90 and P270 cross-connected
XP90P AQP XQP P90 SEL90_0 SEL90_1 SEL90_2 SEL90_3 SEL90_4 SEL90_5 SEL90_6 SEL90_7
+ BANK90_A BANK90_B EVQA EVQB RSTQA RSTQB VREF VSS tomquad_array_side
XP90N AQN XQN P90 SEL90_0 SEL90_1 SEL90_2 SEL90_3 SEL90_4 SEL90_5 SEL90_6 SEL90_7
+ BANK90_A BANK90_B EVQA EVQB RSTQA RSTQB VREF VSS tomquad_array_side
XP270P AQP XQN P270 SEL270_0 SEL270_1 SEL270_2 SEL270_3 SEL270_4 SEL270_5 SEL270_6 SEL270_7
+ BANK270_A BANK270_B EVQA EVQB RSTQA RSTQB VREF VSS tomquad_array_side
XP270N AQN XQP P270 SEL270_0 SEL270_1 SEL270_2 SEL270_3 SEL270_4 SEL270_5 SEL270_6 SEL270_7
+ BANK270_A BANK270_B EVQA EVQB RSTQA RSTQB VREF VSS tomquad_array_side

* control line wires: a select line reaches two units, the other lines four banks
CWSEL0_0 SEL0_0 VSS 15f
CWSEL0_1 SEL0_1 VSS 15f
CWSEL0_2 SEL0_2 VSS 15f
CWSEL0_3 SEL0_3 VSS 15f
CWSEL0_4 SEL0_4 VSS 15f
CWSEL0_5 SEL0_5 VSS 15f
CWSEL0_6 SEL0_6 VSS 15f
CWSEL0_7 SEL0_7 VSS 15f
CWSEL90_0 SEL90_0 VSS 15f
CWSEL90_1 SEL90_1 VSS 15f
CWSEL90_2 SEL90_2 VSS 15f
CWSEL90_3 SEL90_3 VSS 15f
CWSEL90_4 SEL90_4 VSS 15f
CWSEL90_5 SEL90_5 VSS 15f
CWSEL90_6 SEL90_6 VSS 15f
CWSEL90_7 SEL90_7 VSS 15f
CWSEL180_0 SEL180_0 VSS 15f
CWSEL180_1 SEL180_1 VSS 15f
CWSEL180_2 SEL180_2 VSS 15f
CWSEL180_3 SEL180_3 VSS 15f
CWSEL180_4 SEL180_4 VSS 15f
CWSEL180_5 SEL180_5 VSS 15f
CWSEL180_6 SEL180_6 VSS 15f
CWSEL180_7 SEL180_7 VSS 15f
CWSEL270_0 SEL270_0 VSS 15f
CWSEL270_1 SEL270_1 VSS 15f
CWSEL270_2 SEL270_2 VSS 15f
CWSEL270_3 SEL270_3 VSS 15f
CWSEL270_4 SEL270_4 VSS 15f
CWSEL270_5 SEL270_5 VSS 15f
CWSEL270_6 SEL270_6 VSS 15f
CWSEL270_7 SEL270_7 VSS 15f
CWBANK0_A BANK0_A VSS 30f
CWBANK0_B BANK0_B VSS 30f
CWBANK90_A BANK90_A VSS 30f
CWBANK90_B BANK90_B VSS 30f
CWBANK180_A BANK180_A VSS 30f
CWBANK180_B BANK180_B VSS 30f
CWBANK270_A BANK270_A VSS 30f
CWBANK270_B BANK270_B VSS 30f
CWEVIA EVIA VSS 30f
CWEVIB EVIB VSS 30f
CWEVQA EVQA VSS 30f
CWEVQB EVQB VSS 30f
CWRSTIA RSTIA VSS 30f
CWRSTIB RSTIB VSS 30f
CWRSTQA RSTQA VSS 30f
CWRSTQB RSTQB VSS 30f

* share nodes, wire across the array to the buffer
CXIP XIP VSS 100f
CXIN XIN VSS 100f
CXQP XQP VSS 100f
CXQN XQN VSS 100f
.ends tomquad_array

* One side of one path. Each bank's BANK line is the other bank's PARK line.
.subckt tomquad_array_side IN SHARE PHASE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ BANKA BANKB EVA EVB RSTA RSTB VREF VSS
XBANKA IN SHARE PHASE SEL0 SEL1 SEL2 SEL3 BANKA BANKB EVA RSTA VREF VSS tomquad_array_bank
XBANKB IN SHARE PHASE SEL4 SEL5 SEL6 SEL7 BANKB BANKA EVB RSTB VREF VSS tomquad_array_bank
.ends tomquad_array_side

* Four units with shared lower plates (TOP) and switched upper plates
.subckt tomquad_array_bank IN SHARE PHASE SEL0 SEL1 SEL2 SEL3 BANK PARK EV RST VREF VSS
XMBANK IN BANK TOP VSS sg13_lv_nmos w=30u l=0.13u ng=6    $ at VREF, 24 to 59 ohm over the swing at ss_cold
XMEV TOP EV SHARE VSS sg13_lv_nmos w=20u l=0.13u ng=4     $ at VREF, sharing settles in well under a state
XMRST TOP RST VREF VSS sg13_lv_nmos w=40u l=0.13u ng=8    $ about 25 ohm against 3 pF, residue under 1 %
XMPHASE BP PHASE VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4  $ at VSS, times the window

XU0 TOP BP SEL0 PARK VSS tomquad_array_unit
XU1 TOP BP SEL1 PARK VSS tomquad_array_unit
XU2 TOP BP SEL2 PARK VSS tomquad_array_unit
XU3 TOP BP SEL3 PARK VSS tomquad_array_unit

* estimated loads: four lower plates and wire on TOP, wire on BP
CTOP TOP VSS 40f
CBP BP VSS 10f
.ends tomquad_array_bank

* Unit capacitor with its select and park switches
.subckt tomquad_array_unit TOP BP SEL PARK VSS
XC PLATE TOP cap_cmim w=22.36u l=22.36u                  $ 0.75 pF, sets kT/C and the gain with the Gm
XMSEL PLATE SEL BP VSS sg13_lv_nmos w=20u l=0.13u ng=4   $ at VSS, in series with the window
XMPARK PLATE PARK VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ only holds the plate, small for the plate parasitic
CPLATE PLATE VSS 3f                                      $ upper plate and wire, estimated
.ends tomquad_array_unit
