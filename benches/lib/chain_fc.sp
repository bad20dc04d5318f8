* chain at a set duty code with the carrier at four phases, for the trim bench
* The trim bench replaces the two tokens and puts the corner's header and the cells ahead of this text.
.param code=@CODE@ code_after=16
.include @ROOT@/cells/tomquad_top.sp
.include @ROOT@/benches/lib/tomquad_match.sp
.include @ROOT@/benches/lib/chain.inc
.include @ROOT@/benches/stim/trim.inc

.save v(strb) v(oip) v(oin) v(oqp) v(oqn) v(xdut.p0) v(xdut.p90) v(xdut.p180) v(xdut.p270) v(xdut.evia) v(xdut.evib) v(xdut.evqa) v(xdut.evqb)
.tran 10p {tstop}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let strb = v(strb)
let iout = v(oip)-v(oin)
let qout = v(oqp)-v(oqn)
let p0 = v(xdut.p0)
let p90 = v(xdut.p90)
let p180 = v(xdut.p180)
let p270 = v(xdut.p270)
let evi = v(xdut.evia)+v(xdut.evib)
let evq = v(xdut.evqa)+v(xdut.evqb)
wrdata wave.txt strb iout qout p0 p90 p180 p270 evi evq
.endc
.end
