* tomquad_buffer: four NMOS source followers into the next stage's sampling capacitors

.subckt tomquad_buffer XIP XIN XQP XQN OIP OIN OQP OQN VBN VDD VSS
XFI XIP OIP VBN VDD VSS tomquad_buffer_follower
XFIN XIN OIN VBN VDD VSS tomquad_buffer_follower
XFQ XQP OQP VBN VDD VSS tomquad_buffer_follower
XFQN XQN OQN VBN VDD VSS tomquad_buffer_follower
.ends tomquad_buffer

.subckt tomquad_buffer_follower IN OUT VBN VDD VSS
* follower, wide for a small VGS so the sink keeps 0.1 V at ss_hot, 2 pF settles in 1.5 ns
XM1 VDD IN OUT VSS sg13_lv_nmos w=48u l=0.13u ng=8
* sink, 40 VBN units of 12.5 uA, long for output resistance
XM2 OUT VBN VSS VSS sg13_lv_nmos w=100u l=0.5u ng=20
.ends tomquad_buffer_follower
