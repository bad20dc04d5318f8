tomquad compression, small signal and -15 dBm, on transistors
.param code=16
.include ../cells/tomquad_top.sp
.include lib/tomquad_match.sp
.include lib/chain.inc
.include stim/compress.inc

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

* follower sinks at the strobe in the -15 dBm segments
meas tran strobe_large when v(strb)=0.6 rise=1 td=52n
meas tran sink_oip_v find v(oip) at=strobe_large
meas tran sink_oin_v find v(oin) at=strobe_large
meas tran sink_oqp_v find v(oqp) at=strobe_large
meas tran sink_oqn_v find v(oqn) at=strobe_large
.endc
.end
