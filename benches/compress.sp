tomquad compression, small signal and -15 dBm, on transistors
.param code=16 code_after=16
.include ../cells/tomquad_top.sp
.include lib/tomquad_match.sp
.include lib/chain.inc
.include stim/compress.inc

.save v(strb) v(oip) v(oin) v(oqp) v(oqn) v(xdut.iop) v(xdut.ion) v(xdut.p0) v(xdut.p90) v(xdut.p180) v(xdut.p270) v(xdut.evia) v(xdut.evib) v(xdut.evqa) v(xdut.evqb)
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

* follower sinks at the strobe in the -15 dBm segments
meas tran strobe_large when v(strb)=0.6 rise=1 td=52n
meas tran sink_oip_v find v(oip) at=strobe_large
meas tran sink_oin_v find v(oin) at=strobe_large
meas tran sink_oqp_v find v(oqp) at=strobe_large
meas tran sink_oqn_v find v(oqn) at=strobe_large

* Gm drain swing over the -15 dBm segments, against its own mean
meas tran drain_iop_max max v(xdut.iop) from=27n to=56n
meas tran drain_iop_min min v(xdut.iop) from=27n to=56n
meas tran drain_iop_mean avg v(xdut.iop) from=27n to=56n
meas tran drain_ion_max max v(xdut.ion) from=27n to=56n
meas tran drain_ion_min min v(xdut.ion) from=27n to=56n
meas tran drain_ion_mean avg v(xdut.ion) from=27n to=56n
let drain_swing_mv = 1e3*max(max(drain_iop_max-drain_iop_mean, drain_iop_mean-drain_iop_min), max(drain_ion_max-drain_ion_mean, drain_ion_mean-drain_ion_min))
let drain_low_v = min(drain_iop_min, drain_ion_min)
let drain_high_v = max(drain_iop_max, drain_ion_max)
print drain_swing_mv drain_low_v drain_high_v
.endc
.end
