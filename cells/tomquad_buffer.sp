* tomquad_buffer: four PMOS source followers into the next stage's sampling capacitors

.subckt tomquad_buffer XIP XIN XQP XQN OIP OIN OQP OQN VBN VDD VSS
XMREFN PBIAS VBN VSS VSS sg13_lv_nmos w=10u l=0.5u ng=4    $ four VBN units, 50 uA
XMREFP PBIAS PBIAS VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4  $ four pmos units

XFIP XIP OIP PBIAS VDD VSS tomquad_buffer_follower
XFIN XIN OIN PBIAS VDD VSS tomquad_buffer_follower
XFQP XQP OQP PBIAS VDD VSS tomquad_buffer_follower
XFQN XQN OQN PBIAS VDD VSS tomquad_buffer_follower
.ends tomquad_buffer

* The follower's bulk is its own source, in its own n-well, so the output sits one VSG above the
* share node (about 0.65 V) and the source keeps over 0.2 V at 1.08 V.
.subckt tomquad_buffer_follower IN OUT PBIAS VDD VSS
XM1 VSS IN OUT OUT sg13_lv_pmos w=64u l=0.13u ng=16        $ wide for a small VSG, 2 pF settles in about 1 ns
XM2 OUT PBIAS VDD VDD sg13_lv_pmos w=200u l=0.5u ng=40     $ 40 pmos units, 0.5 mA, long for output resistance
.ends tomquad_buffer_follower
