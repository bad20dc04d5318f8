tomquad chain timing at the carrier, code 16
.param code=16 code_after=16
.include ../cells/tomquad_top.sp
.include lib/tomquad_match.sp
.include lib/chain.inc
.include stim/trim.inc

.save v(xdut.evia) v(xdut.evib) v(xdut.evqa) v(xdut.evqb) v(xdut.rstia) v(xdut.rstib) v(xdut.rstqa) v(xdut.rstqb)
+ v(xdut.bank0_a) v(xdut.bank0_b) v(xdut.bank90_a) v(xdut.bank90_b) v(xdut.bank180_a) v(xdut.bank180_b) v(xdut.bank270_a) v(xdut.bank270_b)
+ v(xdut.vref) v(xdut.xarray.aip) v(xdut.p180) v(xdut.p270) v(vdd) v(strb) v(oip) v(oin) v(oqp) v(oqn) v(xdut.p0) v(xdut.p90) v(xdut.xip) v(xdut.xin) v(xdut.xqp) v(xdut.xqn) v(xdut.iop) v(xdut.ion) v(xdut.vcma) i(vsupply)
.tran 10p 40n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let strb = v(strb)
let iout = v(oip)-v(oin)
let qout = v(oqp)-v(oqn)
let xi = v(xdut.xip)-v(xdut.xin)
let xq = v(xdut.xqp)-v(xdut.xqn)
let p0 = v(xdut.p0)
let p90 = v(xdut.p90)
let iop = v(xdut.iop)
let ion = v(xdut.ion)
let vcma = v(xdut.vcma)
let xip = v(xdut.xip)
let evi = v(xdut.evia)+v(xdut.evib)
let evq = v(xdut.evqa)+v(xdut.evqb)
let vref = v(xdut.vref)
let aip = v(xdut.xarray.aip)
wrdata wave.txt strb iout qout xi xq p0 p90 iop ion vcma xip evi evq vref aip

* first phase edges after reset and the strobe
meas tran first_p0_rise when v(xdut.p0)=0.6 rise=1
meas tran first_p90_rise when v(xdut.p90)=0.6 rise=1
meas tran first_strobe_rise when v(strb)=0.6 rise=1
meas tran supply_current avg i(vsupply) from=20n to=40n
let power = -supply_current*v(vdd)[0]*1000
echo "power_mw = $&power"

* held outputs at each strobe rising edge. Every measure has its own name, so one that fails
* leaves its figure empty.
let half = v(vdd)[0]/2
set half = "$&half"
meas tran strobe_1 when v(strb)=$half rise=1
meas tran iout_1 find iout at=strobe_1
meas tran qout_1 find qout at=strobe_1
meas tran xi_1 find xi at=strobe_1
meas tran xq_1 find xq at=strobe_1
meas tran evi_1 find evi at=strobe_1
meas tran evq_1 find evq at=strobe_1
let figure = strobe_1*1e9
echo "strobe_1_ns = $&figure"
let figure = iout_1*1000
echo "strobe_1_iout_mv = $&figure"
let figure = qout_1*1000
echo "strobe_1_qout_mv = $&figure"
let figure = xi_1*1000
echo "strobe_1_xi_mv = $&figure"
let figure = xq_1*1000
echo "strobe_1_xq_mv = $&figure"
echo "strobe_1_evi_v = $&evi_1"
echo "strobe_1_evq_v = $&evq_1"
meas tran strobe_2 when v(strb)=$half rise=2
meas tran iout_2 find iout at=strobe_2
meas tran qout_2 find qout at=strobe_2
meas tran xi_2 find xi at=strobe_2
meas tran xq_2 find xq at=strobe_2
meas tran evi_2 find evi at=strobe_2
meas tran evq_2 find evq at=strobe_2
let figure = strobe_2*1e9
echo "strobe_2_ns = $&figure"
let figure = iout_2*1000
echo "strobe_2_iout_mv = $&figure"
let figure = qout_2*1000
echo "strobe_2_qout_mv = $&figure"
let figure = xi_2*1000
echo "strobe_2_xi_mv = $&figure"
let figure = xq_2*1000
echo "strobe_2_xq_mv = $&figure"
echo "strobe_2_evi_v = $&evi_2"
echo "strobe_2_evq_v = $&evq_2"
meas tran strobe_3 when v(strb)=$half rise=3
meas tran iout_3 find iout at=strobe_3
meas tran qout_3 find qout at=strobe_3
meas tran xi_3 find xi at=strobe_3
meas tran xq_3 find xq at=strobe_3
meas tran evi_3 find evi at=strobe_3
meas tran evq_3 find evq at=strobe_3
let figure = strobe_3*1e9
echo "strobe_3_ns = $&figure"
let figure = iout_3*1000
echo "strobe_3_iout_mv = $&figure"
let figure = qout_3*1000
echo "strobe_3_qout_mv = $&figure"
let figure = xi_3*1000
echo "strobe_3_xi_mv = $&figure"
let figure = xq_3*1000
echo "strobe_3_xq_mv = $&figure"
echo "strobe_3_evi_v = $&evi_3"
echo "strobe_3_evq_v = $&evq_3"
meas tran strobe_4 when v(strb)=$half rise=4
meas tran iout_4 find iout at=strobe_4
meas tran qout_4 find qout at=strobe_4
meas tran xi_4 find xi at=strobe_4
meas tran xq_4 find xq at=strobe_4
meas tran evi_4 find evi at=strobe_4
meas tran evq_4 find evq at=strobe_4
let figure = strobe_4*1e9
echo "strobe_4_ns = $&figure"
let figure = iout_4*1000
echo "strobe_4_iout_mv = $&figure"
let figure = qout_4*1000
echo "strobe_4_qout_mv = $&figure"
let figure = xi_4*1000
echo "strobe_4_xi_mv = $&figure"
let figure = xq_4*1000
echo "strobe_4_xq_mv = $&figure"
echo "strobe_4_evi_v = $&evi_4"
echo "strobe_4_evq_v = $&evq_4"
meas tran strobe_5 when v(strb)=$half rise=5
meas tran iout_5 find iout at=strobe_5
meas tran qout_5 find qout at=strobe_5
meas tran xi_5 find xi at=strobe_5
meas tran xq_5 find xq at=strobe_5
meas tran evi_5 find evi at=strobe_5
meas tran evq_5 find evq at=strobe_5
let figure = strobe_5*1e9
echo "strobe_5_ns = $&figure"
let figure = iout_5*1000
echo "strobe_5_iout_mv = $&figure"
let figure = qout_5*1000
echo "strobe_5_qout_mv = $&figure"
let figure = xi_5*1000
echo "strobe_5_xi_mv = $&figure"
let figure = xq_5*1000
echo "strobe_5_xq_mv = $&figure"
echo "strobe_5_evi_v = $&evi_5"
echo "strobe_5_evq_v = $&evq_5"
meas tran strobe_6 when v(strb)=$half rise=6
meas tran iout_6 find iout at=strobe_6
meas tran qout_6 find qout at=strobe_6
meas tran xi_6 find xi at=strobe_6
meas tran xq_6 find xq at=strobe_6
meas tran evi_6 find evi at=strobe_6
meas tran evq_6 find evq at=strobe_6
let figure = strobe_6*1e9
echo "strobe_6_ns = $&figure"
let figure = iout_6*1000
echo "strobe_6_iout_mv = $&figure"
let figure = qout_6*1000
echo "strobe_6_qout_mv = $&figure"
let figure = xi_6*1000
echo "strobe_6_xi_mv = $&figure"
let figure = xq_6*1000
echo "strobe_6_xq_mv = $&figure"
echo "strobe_6_evi_v = $&evi_6"
echo "strobe_6_evq_v = $&evq_6"
meas tran strobe_7 when v(strb)=$half rise=7
meas tran iout_7 find iout at=strobe_7
meas tran qout_7 find qout at=strobe_7
meas tran xi_7 find xi at=strobe_7
meas tran xq_7 find xq at=strobe_7
meas tran evi_7 find evi at=strobe_7
meas tran evq_7 find evq at=strobe_7
let figure = strobe_7*1e9
echo "strobe_7_ns = $&figure"
let figure = iout_7*1000
echo "strobe_7_iout_mv = $&figure"
let figure = qout_7*1000
echo "strobe_7_qout_mv = $&figure"
let figure = xi_7*1000
echo "strobe_7_xi_mv = $&figure"
let figure = xq_7*1000
echo "strobe_7_xq_mv = $&figure"
echo "strobe_7_evi_v = $&evi_7"
echo "strobe_7_evq_v = $&evq_7"

* bank handover and readout gaps after the start-up
meas tran a_fall_0 when v(xdut.bank0_a)=$half fall=1 td=20n
meas tran b_rise_0 when v(xdut.bank0_b)=$half rise=1 td=a_fall_0
meas tran b_fall_0 when v(xdut.bank0_b)=$half fall=1 td=20n
meas tran a_rise_0 when v(xdut.bank0_a)=$half rise=1 td=b_fall_0
let gap = (b_rise_0 - a_fall_0)*1e12
echo "park_gap_0_a_ps = $&gap"
let gap = (a_rise_0 - b_fall_0)*1e12
echo "park_gap_0_b_ps = $&gap"
meas tran a_fall_90 when v(xdut.bank90_a)=$half fall=1 td=20n
meas tran b_rise_90 when v(xdut.bank90_b)=$half rise=1 td=a_fall_90
meas tran b_fall_90 when v(xdut.bank90_b)=$half fall=1 td=20n
meas tran a_rise_90 when v(xdut.bank90_a)=$half rise=1 td=b_fall_90
let gap = (b_rise_90 - a_fall_90)*1e12
echo "park_gap_90_a_ps = $&gap"
let gap = (a_rise_90 - b_fall_90)*1e12
echo "park_gap_90_b_ps = $&gap"
meas tran a_fall_180 when v(xdut.bank180_a)=$half fall=1 td=20n
meas tran b_rise_180 when v(xdut.bank180_b)=$half rise=1 td=a_fall_180
meas tran b_fall_180 when v(xdut.bank180_b)=$half fall=1 td=20n
meas tran a_rise_180 when v(xdut.bank180_a)=$half rise=1 td=b_fall_180
let gap = (b_rise_180 - a_fall_180)*1e12
echo "park_gap_180_a_ps = $&gap"
let gap = (a_rise_180 - b_fall_180)*1e12
echo "park_gap_180_b_ps = $&gap"
meas tran a_fall_270 when v(xdut.bank270_a)=$half fall=1 td=20n
meas tran b_rise_270 when v(xdut.bank270_b)=$half rise=1 td=a_fall_270
meas tran b_fall_270 when v(xdut.bank270_b)=$half fall=1 td=20n
meas tran a_rise_270 when v(xdut.bank270_a)=$half rise=1 td=b_fall_270
let gap = (b_rise_270 - a_fall_270)*1e12
echo "park_gap_270_a_ps = $&gap"
let gap = (a_rise_270 - b_fall_270)*1e12
echo "park_gap_270_b_ps = $&gap"
meas tran ev_rise_ia when v(xdut.evia)=$half rise=1 td=20n
let window_ia = ev_rise_ia - 1.5n
meas tran open_ia when v(xdut.bank180_a)=$half fall=1 td=window_ia
meas tran rst_fall_ia when v(xdut.rstia)=$half fall=1 td=ev_rise_ia
meas tran close_ia when v(xdut.bank0_a)=$half rise=1 td=rst_fall_ia
let gap = (ev_rise_ia - open_ia)*1e12
echo "ev_start_gap_ia_ps = $&gap"
let gap = (close_ia - rst_fall_ia)*1e12
echo "rst_end_gap_ia_ps = $&gap"
meas tran ev_rise_ib when v(xdut.evib)=$half rise=1 td=20n
let window_ib = ev_rise_ib - 1.5n
meas tran open_ib when v(xdut.bank180_b)=$half fall=1 td=window_ib
meas tran rst_fall_ib when v(xdut.rstib)=$half fall=1 td=ev_rise_ib
meas tran close_ib when v(xdut.bank0_b)=$half rise=1 td=rst_fall_ib
let gap = (ev_rise_ib - open_ib)*1e12
echo "ev_start_gap_ib_ps = $&gap"
let gap = (close_ib - rst_fall_ib)*1e12
echo "rst_end_gap_ib_ps = $&gap"
meas tran ev_rise_qa when v(xdut.evqa)=$half rise=1 td=20n
let window_qa = ev_rise_qa - 1.5n
meas tran open_qa when v(xdut.bank270_a)=$half fall=1 td=window_qa
meas tran rst_fall_qa when v(xdut.rstqa)=$half fall=1 td=ev_rise_qa
meas tran close_qa when v(xdut.bank90_a)=$half rise=1 td=rst_fall_qa
let gap = (ev_rise_qa - open_qa)*1e12
echo "ev_start_gap_qa_ps = $&gap"
let gap = (close_qa - rst_fall_qa)*1e12
echo "rst_end_gap_qa_ps = $&gap"
meas tran ev_rise_qb when v(xdut.evqb)=$half rise=1 td=20n
let window_qb = ev_rise_qb - 1.5n
meas tran open_qb when v(xdut.bank270_b)=$half fall=1 td=window_qb
meas tran rst_fall_qb when v(xdut.rstqb)=$half fall=1 td=ev_rise_qb
meas tran close_qb when v(xdut.bank90_b)=$half rise=1 td=rst_fall_qb
let gap = (ev_rise_qb - open_qb)*1e12
echo "ev_start_gap_qb_ps = $&gap"
let gap = (close_qb - rst_fall_qb)*1e12
echo "rst_end_gap_qb_ps = $&gap"
.endc
.end
