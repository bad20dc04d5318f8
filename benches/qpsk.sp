tomquad QPSK burst on transistors
.param code=16 code_after=16
.include ../cells/tomquad_top.sp
.include lib/tomquad_match.sp
.include lib/chain.inc
.include stim/qpsk.inc

.save v(strb) v(oip) v(oin) v(oqp) v(oqn) v(vdd) i(vsupply)
+ i(vsenseck) i(vsensemon) i(vsensebias) i(vsensegm) i(vsenseseq) i(vsensebuf)
+ v(xdut.p0) v(xdut.p90) v(xdut.p180) v(xdut.p270) v(xdut.evia) v(xdut.evib) v(xdut.evqa) v(xdut.evqb)
+ v(xdut.cleari) v(xdut.clearq)
+ v(xdut.sel0_0) v(xdut.sel0_1) v(xdut.sel0_2) v(xdut.sel0_3) v(xdut.sel0_4) v(xdut.sel0_5) v(xdut.sel0_6) v(xdut.sel0_7)
+ v(xdut.sel90_0) v(xdut.sel90_1) v(xdut.sel90_2) v(xdut.sel90_3) v(xdut.sel90_4) v(xdut.sel90_5) v(xdut.sel90_6) v(xdut.sel90_7)
+ v(xdut.sel180_0) v(xdut.sel180_1) v(xdut.sel180_2) v(xdut.sel180_3) v(xdut.sel180_4) v(xdut.sel180_5) v(xdut.sel180_6) v(xdut.sel180_7)
+ v(xdut.sel270_0) v(xdut.sel270_1) v(xdut.sel270_2) v(xdut.sel270_3) v(xdut.sel270_4) v(xdut.sel270_5) v(xdut.sel270_6) v(xdut.sel270_7)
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
let evia = v(xdut.evia)
let evqa = v(xdut.evqa)
let cleari = v(xdut.cleari)
let clearq = v(xdut.clearq)
let sel0_0 = v(xdut.sel0_0)
let sel0_1 = v(xdut.sel0_1)
let sel0_2 = v(xdut.sel0_2)
let sel0_3 = v(xdut.sel0_3)
let sel0_4 = v(xdut.sel0_4)
let sel0_5 = v(xdut.sel0_5)
let sel0_6 = v(xdut.sel0_6)
let sel0_7 = v(xdut.sel0_7)
let sel90_0 = v(xdut.sel90_0)
let sel90_1 = v(xdut.sel90_1)
let sel90_2 = v(xdut.sel90_2)
let sel90_3 = v(xdut.sel90_3)
let sel90_4 = v(xdut.sel90_4)
let sel90_5 = v(xdut.sel90_5)
let sel90_6 = v(xdut.sel90_6)
let sel90_7 = v(xdut.sel90_7)
let sel180_0 = v(xdut.sel180_0)
let sel180_1 = v(xdut.sel180_1)
let sel180_2 = v(xdut.sel180_2)
let sel180_3 = v(xdut.sel180_3)
let sel180_4 = v(xdut.sel180_4)
let sel180_5 = v(xdut.sel180_5)
let sel180_6 = v(xdut.sel180_6)
let sel180_7 = v(xdut.sel180_7)
let sel270_0 = v(xdut.sel270_0)
let sel270_1 = v(xdut.sel270_1)
let sel270_2 = v(xdut.sel270_2)
let sel270_3 = v(xdut.sel270_3)
let sel270_4 = v(xdut.sel270_4)
let sel270_5 = v(xdut.sel270_5)
let sel270_6 = v(xdut.sel270_6)
let sel270_7 = v(xdut.sel270_7)
wrdata wave.txt strb iout qout p0 p90 p180 p270 evi evq evia evqa cleari clearq sel0_0 sel0_1 sel0_2 sel0_3 sel0_4 sel0_5 sel0_6 sel0_7 sel90_0 sel90_1 sel90_2 sel90_3 sel90_4 sel90_5 sel90_6 sel90_7
+ sel180_0 sel180_1 sel180_2 sel180_3 sel180_4 sel180_5 sel180_6 sel180_7 sel270_0 sel270_1 sel270_2 sel270_3 sel270_4 sel270_5 sel270_6 sel270_7

* power with clocks running, over the burst
meas tran supply_current avg i(vsupply) from=$&tfirst to=$&tstop
meas tran supply_voltage avg v(vdd) from=$&tfirst to=$&tstop
let power_mw = -supply_current*supply_voltage*1e3
print power_mw

* power of each block, from its supply pin's current
meas tran current_ck avg i(vsenseck) from=$&tfirst to=$&tstop
meas tran current_mon avg i(vsensemon) from=$&tfirst to=$&tstop
meas tran current_bias avg i(vsensebias) from=$&tfirst to=$&tstop
meas tran current_gm avg i(vsensegm) from=$&tfirst to=$&tstop
meas tran current_seq avg i(vsenseseq) from=$&tfirst to=$&tstop
meas tran current_buf avg i(vsensebuf) from=$&tfirst to=$&tstop
let power_phasegen_mw = current_ck*supply_voltage*1e3
let power_monitor_mw = current_mon*supply_voltage*1e3
let power_bias_mw = current_bias*supply_voltage*1e3
let power_gm_mw = current_gm*supply_voltage*1e3
let power_sequencer_mw = current_seq*supply_voltage*1e3
let power_buffer_mw = current_buf*supply_voltage*1e3
print power_phasegen_mw power_monitor_mw power_bias_mw power_gm_mw power_sequencer_mw power_buffer_mw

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

* share start to strobe, strobe to clear
let evaluate_i = v(xdut.evia)+v(xdut.evib)
let evaluate_q = v(xdut.evqa)+v(xdut.evqb)
meas tran evaluate_i_time when evaluate_i=$&half rise=last to=$&strobe_time
meas tran evaluate_q_time when evaluate_q=$&half rise=last to=$&strobe_time
meas tran clear_i_time when v(xdut.cleari)=$&half rise=1 td=$&strobe_time
meas tran clear_q_time when v(xdut.clearq)=$&half rise=1 td=$&strobe_time
let share_to_strobe_i_ns = (strobe_time-evaluate_i_time)*1e9
let share_to_strobe_q_ns = (strobe_time-evaluate_q_time)*1e9
let strobe_to_clear_i_ns = (clear_i_time-strobe_time)*1e9
let strobe_to_clear_q_ns = (clear_q_time-strobe_time)*1e9
print share_to_strobe_i_ns share_to_strobe_q_ns strobe_to_clear_i_ns strobe_to_clear_q_ns
.endc
.end
