tomquad QPSK burst on transistors
.param code=16 code_after=16
.include ../cells/tomquad_top.sp
.include lib/tomquad_match.sp
.include lib/chain.inc
.include stim/qpsk.inc

.save v(strb) v(oip) v(oin) v(oqp) v(oqn) v(vdd) i(vsupply)
+ v(xdut.p0) v(xdut.p90) v(xdut.p180) v(xdut.p270) v(xdut.evia) v(xdut.evib) v(xdut.evqa) v(xdut.evqb)
+ v(xdut.rstia) v(xdut.bank0_a) v(xdut.bank0_b) v(xdut.bank180_a)
+ v(xdut.iop) v(xdut.ion) v(xdut.iqp) v(xdut.iqn) v(xdut.vcma) v(xdut.vref) v(xdut.xarray.aip)
+ v(xdut.xip) v(xdut.xin)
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

* power with clocks running, over the burst
meas tran supply_current avg i(vsupply) from=$&tfirst to=$&tstop
meas tran supply_voltage avg v(vdd) from=$&tfirst to=$&tstop
let power_mw = -supply_current*supply_voltage*1e3
print power_mw

* operating points
meas tran drain_iop_v avg v(xdut.iop) from=$&tfirst to=$&tstop
meas tran drain_ion_v avg v(xdut.ion) from=$&tfirst to=$&tstop
meas tran drain_iqp_v avg v(xdut.iqp) from=$&tfirst to=$&tstop
meas tran drain_iqn_v avg v(xdut.iqn) from=$&tfirst to=$&tstop
meas tran vcma_v avg v(xdut.vcma) from=$&tfirst to=$&tstop
meas tran vref_v avg v(xdut.vref) from=$&tfirst to=$&tstop
meas tran array_input_v avg v(xdut.xarray.aip) from=$&tfirst to=$&tstop
let half = supply_voltage/2
meas tran strobe_time when v(strb)=$&half rise=10
meas tran share_xip_v find v(xdut.xip) at=strobe_time
meas tran follower_oip_v find v(oip) at=strobe_time
meas tran follower_oqp_v find v(oqp) at=strobe_time

* valid window around the strobe: readout start to strobe, strobe to reset
let evaluate_i = v(xdut.evia)+v(xdut.evib)
let evaluate_q = v(xdut.evqa)+v(xdut.evqb)
meas tran evaluate_i_time when evaluate_i=$&half rise=last to=$&strobe_time
meas tran evaluate_q_time when evaluate_q=$&half rise=last to=$&strobe_time
meas tran reset_i_time when v(xdut.rstia)=$&half rise=1 td=$&strobe_time
let strobe_settle_i_ns = (strobe_time-evaluate_i_time)*1e9
let strobe_settle_q_ns = (strobe_time-evaluate_q_time)*1e9
let strobe_hold_i_ns = (reset_i_time-strobe_time)*1e9
print strobe_settle_i_ns strobe_settle_q_ns strobe_hold_i_ns

* break-before-make after the first segment: bank A to bank B of P0, the I readout after P180's bank A
* opens, and P0's bank A after the I reset ends
meas tran a_fall when v(xdut.bank0_a)=$&half fall=1 td=$&tfirst
meas tran b_rise when v(xdut.bank0_b)=$&half rise=1 td=a_fall
meas tran ev_rise when v(xdut.evia)=$&half rise=1 td=$&tfirst
let window = ev_rise - 1.5n
meas tran bank_open when v(xdut.bank180_a)=$&half fall=1 td=window
meas tran rst_fall when v(xdut.rstia)=$&half fall=1 td=ev_rise
meas tran bank_close when v(xdut.bank0_a)=$&half rise=1 td=rst_fall
let park_gap_ps = (b_rise-a_fall)*1e12
let ev_gap_ps = (ev_rise-bank_open)*1e12
let rst_gap_ps = (bank_close-rst_fall)*1e12
print park_gap_ps ev_gap_ps rst_gap_ps
.endc
.end
