tomquad QPSK burst on transistors
.param code=16
.include ../cells/tomquad_top.sp
.include lib/tomquad_match.sp
.include lib/chain.inc
.include stim/qpsk.inc

.save v(strb) v(oip) v(oin) v(oqp) v(oqn) v(vdd) i(vsupply) v(xdut.evia) v(xdut.evib) v(xdut.evqa) v(xdut.evqb) v(xdut.rstia) v(xdut.rstib) v(xdut.rstqa) v(xdut.rstqb) v(xdut.iop) v(xdut.ion) v(xdut.iqp) v(xdut.iqn) v(xdut.vcma) v(xdut.vshift)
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

* power with clocks running, over the burst
meas tran supply_current avg i(vsupply) from=20n to=120n
meas tran supply_voltage avg v(vdd) from=20n to=120n
let power_mw = -supply_current*supply_voltage*1e3
print power_mw

* operating points
meas tran drain_iop_v avg v(xdut.iop) from=20n to=120n
meas tran drain_ion_v avg v(xdut.ion) from=20n to=120n
meas tran drain_iqp_v avg v(xdut.iqp) from=20n to=120n
meas tran drain_iqn_v avg v(xdut.iqn) from=20n to=120n
meas tran vcma_v avg v(xdut.vcma) from=20n to=120n
meas tran vshift_v avg v(xdut.vshift) from=20n to=120n
meas tran follower_oip_v find v(oip) when v(strb)=0.6 rise=10
meas tran follower_oqp_v find v(oqp) when v(strb)=0.6 rise=10

* valid window around the strobe: readout start to strobe, strobe to reset
let evaluate_i = v(xdut.evia)+v(xdut.evib)
let evaluate_q = v(xdut.evqa)+v(xdut.evqb)
let reset_i = v(xdut.rstia)+v(xdut.rstib)
let reset_q = v(xdut.rstqa)+v(xdut.rstqb)
meas tran strobe_time when v(strb)=0.6 rise=10
meas tran evaluate_i_time when evaluate_i=0.6 rise=last to=$&strobe_time
meas tran evaluate_q_time when evaluate_q=0.6 rise=last to=$&strobe_time
meas tran reset_i_time when reset_i=0.6 rise=1 td=$&strobe_time
meas tran reset_q_time when reset_q=0.6 rise=1 td=$&strobe_time
let strobe_settle_i_ns = (strobe_time-evaluate_i_time)*1e9
let strobe_settle_q_ns = (strobe_time-evaluate_q_time)*1e9
let strobe_hold_i_ns = (reset_i_time-strobe_time)*1e9
let strobe_hold_q_ns = (reset_q_time-strobe_time)*1e9
print strobe_settle_i_ns strobe_settle_q_ns strobe_hold_i_ns strobe_hold_q_ns
.endc
.end
