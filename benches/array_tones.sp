tomquad wanted and 3.2 GHz tones, array drawn and extracted
.param code=16 code_after=16
.include ../cells/tomquad_top.sp
* The array comes from its extracted layout, the other blocks from their schematics.
.include ../cells/tomquad_phasegen.sp
.include ../cells/tomquad_monitor.sp
.include ../cells/tomquad_bias.sp
.include ../cells/tomquad_gm.sp
.include ../cells/tomquad_sequencer.sp
.include ../cells/tomquad_buffer.sp
.include lib/tomquad_match.sp
.include lib/chain.inc
.include stim/array_tones.inc

.save v(strb) v(oip) v(oin) v(oqp) v(oqn) v(xdut.p0) v(xdut.p90) v(xdut.p180) v(xdut.p270) v(xdut.evia) v(xdut.evib) v(xdut.evqa) v(xdut.evqb)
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
let p0 = v(xdut.p0)
let p90 = v(xdut.p90)
let p180 = v(xdut.p180)
let p270 = v(xdut.p270)
let evi = v(xdut.evia)+v(xdut.evib)
let evq = v(xdut.evqa)+v(xdut.evqb)
wrdata wave.txt strb iout qout p0 p90 p180 p270 evi evq

.endc
.end
