* chain at a set duty code with the carrier at four phases, for the trim bench
* The trim bench replaces the two tokens and puts the corner's header and the cells ahead of this text.
.param code=@CODE@
.include @ROOT@/cells/tomquad_top.sp
.include @ROOT@/benches/lib/tomquad_match.sp
.include @ROOT@/benches/lib/chain.inc
.include @ROOT@/benches/stim/trim.inc

.save v(strb) v(oip) v(oin) v(oqp) v(oqn)
.tran 10p {tstop}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let strb = v(strb)
let iout = v(oip)-v(oin)
let qout = v(oqp)-v(oqn)
wrdata wave.txt strb iout qout
.endc
.end
