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
* share node (VSG about 0.46 V at tt). The source's noise reaches the output scaled by its gm over the
* follower's, so the follower is made wide rather than the source degenerated, which also lowers VSG and
* leaves the source 0.16 V of margin at 1.08 V and 105 C with the output 0.12 V above its level.
.subckt tomquad_buffer_follower IN OUT PBIAS VDD VSS
XM1 VSS IN OUT OUT sg13_lv_pmos w=256u l=0.13u ng=64       $ near weak inversion, gm 9.7 mS against 5.4 mS
XM2 OUT PBIAS VDD VDD sg13_lv_pmos w=195u l=0.5u ng=39     $ 39 pmos units, 0.56 mA, one fewer for the lower output
.ends tomquad_buffer_follower
