tomquad wanted and unwanted tones on transistors
.param code=16
.include ../cells/tomquad_top.sp
.include lib/tomquad_match.sp
.include lib/chain.inc
.include stim/tones.inc

.save v(strb) v(oip) v(oin) v(oqp) v(oqn)
.tran 10p {tstop}

.control
set num_threads=1
run

* sampled outputs for the post script
set wr_singlescale
set wr_vecnames
let strb = v(strb)
let iout = v(oip)-v(oin)
let qout = v(oqp)-v(oqn)
wrdata wave.txt strb iout qout

.endc
.end
