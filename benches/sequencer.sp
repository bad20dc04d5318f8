tomquad sequencer: bank, park, evaluate and reset gaps and the strobe position, on the array's lines

* phase generator, sequencer and array, the Gm drains held at a fixed level
Vdd vdd 0 {vdd}
Ibias vdd ibias 100u
Xbias ibias vcma vbn vref vdd 0 tomquad_bias
Vclock clock_source 0 PULSE(0 {vdd} 0 30p 30p 282.5p 625p)
Rclock clock_source ckin 50
Vreset reset_source 0 PWL(0 0 2.17n 0 2.2n {vdd})
Rreset reset_source rstb 1k
Xphase ckin rstb vdd 0 0 0 0 p0 p90 p180 p270 ck ckb rstq vdd 0 tomquad_phasegen
Cwp0 p0 0 50f
Cwp90 p90 0 50f
Cwp180 p180 0 50f
Cwp270 p270 0 50f
Xseq p0 p90 p180 p270 rstq
+ sel0_0 sel0_1 sel0_2 sel0_3 sel0_4 sel0_5 sel0_6 sel0_7
+ sel90_0 sel90_1 sel90_2 sel90_3 sel90_4 sel90_5 sel90_6 sel90_7
+ sel180_0 sel180_1 sel180_2 sel180_3 sel180_4 sel180_5 sel180_6 sel180_7
+ sel270_0 sel270_1 sel270_2 sel270_3 sel270_4 sel270_5 sel270_6 sel270_7
+ bank0_a bank0_b bank90_a bank90_b bank180_a bank180_b bank270_a bank270_b
+ evia evib evqa evqb rstia rstib rstqa rstqb strb vdd 0 tomquad_sequencer
Cstrb strb 0 100f
Vdrain drain 0 0.45
Xarray drain drain drain drain p0 p90 p180 p270
+ sel0_0 sel0_1 sel0_2 sel0_3 sel0_4 sel0_5 sel0_6 sel0_7
+ sel90_0 sel90_1 sel90_2 sel90_3 sel90_4 sel90_5 sel90_6 sel90_7
+ sel180_0 sel180_1 sel180_2 sel180_3 sel180_4 sel180_5 sel180_6 sel180_7
+ sel270_0 sel270_1 sel270_2 sel270_3 sel270_4 sel270_5 sel270_6 sel270_7
+ bank0_a bank0_b bank90_a bank90_b bank180_a bank180_b bank270_a bank270_b
+ evia evib evqa evqb rstia rstib rstqa rstqb
+ xip xin xqp xqn rstq vref 0 tomquad_array

.tran 10p 30n

.control
set num_threads=1
save v(vdd) v(bank0_a) v(bank0_b) v(bank90_a) v(bank90_b) v(bank180_a) v(bank180_b) v(bank270_a) v(bank270_b) v(evia) v(evib) v(evqa) v(evqb) v(rstia) v(rstib) v(rstqa) v(rstqb) v(strb)
run
let half = v(vdd)[0]/2
set half = "$&half"

* Every measure has its own name, so one that fails leaves its figure empty.

* BANK of one bank against the other's, which is its PARK, after the start-up
meas tran a_fall_0 when v(bank0_a)=$half fall=1 td=14n
meas tran b_rise_0 when v(bank0_b)=$half rise=1 td=a_fall_0
meas tran b_fall_0 when v(bank0_b)=$half fall=1 td=14n
meas tran a_rise_0 when v(bank0_a)=$half rise=1 td=b_fall_0
let gap = (b_rise_0 - a_fall_0)*1e12
echo "park_gap_0_a_ps = $&gap"
let gap = (a_rise_0 - b_fall_0)*1e12
echo "park_gap_0_b_ps = $&gap"
meas tran a_fall_90 when v(bank90_a)=$half fall=1 td=14n
meas tran b_rise_90 when v(bank90_b)=$half rise=1 td=a_fall_90
meas tran b_fall_90 when v(bank90_b)=$half fall=1 td=14n
meas tran a_rise_90 when v(bank90_a)=$half rise=1 td=b_fall_90
let gap = (b_rise_90 - a_fall_90)*1e12
echo "park_gap_90_a_ps = $&gap"
let gap = (a_rise_90 - b_fall_90)*1e12
echo "park_gap_90_b_ps = $&gap"
meas tran a_fall_180 when v(bank180_a)=$half fall=1 td=14n
meas tran b_rise_180 when v(bank180_b)=$half rise=1 td=a_fall_180
meas tran b_fall_180 when v(bank180_b)=$half fall=1 td=14n
meas tran a_rise_180 when v(bank180_a)=$half rise=1 td=b_fall_180
let gap = (b_rise_180 - a_fall_180)*1e12
echo "park_gap_180_a_ps = $&gap"
let gap = (a_rise_180 - b_fall_180)*1e12
echo "park_gap_180_b_ps = $&gap"
meas tran a_fall_270 when v(bank270_a)=$half fall=1 td=14n
meas tran b_rise_270 when v(bank270_b)=$half rise=1 td=a_fall_270
meas tran b_fall_270 when v(bank270_b)=$half fall=1 td=14n
meas tran a_rise_270 when v(bank270_a)=$half rise=1 td=b_fall_270
let gap = (b_rise_270 - a_fall_270)*1e12
echo "park_gap_270_a_ps = $&gap"
let gap = (a_rise_270 - b_fall_270)*1e12
echo "park_gap_270_b_ps = $&gap"

* EV and RST of a pair against both paths' BANK lines of that bank
meas tran ev_rise_ia when v(evia)=$half rise=1 td=14n
let window_ia = ev_rise_ia - 1.5n
meas tran ev_fall_ia when v(evia)=$half fall=1 td=ev_rise_ia
meas tran rst_rise_ia when v(rstia)=$half rise=1 td=ev_rise_ia
meas tran rst_fall_ia when v(rstia)=$half fall=1 td=rst_rise_ia
meas tran open_ia_0 when v(bank0_a)=$half fall=1 td=window_ia
meas tran close_ia_0 when v(bank0_a)=$half rise=1 td=ev_fall_ia
meas tran close_rst_ia_0 when v(bank0_a)=$half rise=1 td=rst_fall_ia
let gap = (ev_rise_ia - open_ia_0)*1e12
echo "ev_start_gap_ia_0_ps = $&gap"
let gap = (close_ia_0 - ev_fall_ia)*1e12
echo "ev_end_gap_ia_0_ps = $&gap"
let gap = (rst_rise_ia - open_ia_0)*1e12
echo "rst_start_gap_ia_0_ps = $&gap"
let gap = (close_rst_ia_0 - rst_fall_ia)*1e12
echo "rst_end_gap_ia_0_ps = $&gap"
meas tran open_ia_180 when v(bank180_a)=$half fall=1 td=window_ia
meas tran close_ia_180 when v(bank180_a)=$half rise=1 td=ev_fall_ia
meas tran close_rst_ia_180 when v(bank180_a)=$half rise=1 td=rst_fall_ia
let gap = (ev_rise_ia - open_ia_180)*1e12
echo "ev_start_gap_ia_180_ps = $&gap"
let gap = (close_ia_180 - ev_fall_ia)*1e12
echo "ev_end_gap_ia_180_ps = $&gap"
let gap = (rst_rise_ia - open_ia_180)*1e12
echo "rst_start_gap_ia_180_ps = $&gap"
let gap = (close_rst_ia_180 - rst_fall_ia)*1e12
echo "rst_end_gap_ia_180_ps = $&gap"
meas tran ev_rise_ib when v(evib)=$half rise=1 td=14n
let window_ib = ev_rise_ib - 1.5n
meas tran ev_fall_ib when v(evib)=$half fall=1 td=ev_rise_ib
meas tran rst_rise_ib when v(rstib)=$half rise=1 td=ev_rise_ib
meas tran rst_fall_ib when v(rstib)=$half fall=1 td=rst_rise_ib
meas tran open_ib_0 when v(bank0_b)=$half fall=1 td=window_ib
meas tran close_ib_0 when v(bank0_b)=$half rise=1 td=ev_fall_ib
meas tran close_rst_ib_0 when v(bank0_b)=$half rise=1 td=rst_fall_ib
let gap = (ev_rise_ib - open_ib_0)*1e12
echo "ev_start_gap_ib_0_ps = $&gap"
let gap = (close_ib_0 - ev_fall_ib)*1e12
echo "ev_end_gap_ib_0_ps = $&gap"
let gap = (rst_rise_ib - open_ib_0)*1e12
echo "rst_start_gap_ib_0_ps = $&gap"
let gap = (close_rst_ib_0 - rst_fall_ib)*1e12
echo "rst_end_gap_ib_0_ps = $&gap"
meas tran open_ib_180 when v(bank180_b)=$half fall=1 td=window_ib
meas tran close_ib_180 when v(bank180_b)=$half rise=1 td=ev_fall_ib
meas tran close_rst_ib_180 when v(bank180_b)=$half rise=1 td=rst_fall_ib
let gap = (ev_rise_ib - open_ib_180)*1e12
echo "ev_start_gap_ib_180_ps = $&gap"
let gap = (close_ib_180 - ev_fall_ib)*1e12
echo "ev_end_gap_ib_180_ps = $&gap"
let gap = (rst_rise_ib - open_ib_180)*1e12
echo "rst_start_gap_ib_180_ps = $&gap"
let gap = (close_rst_ib_180 - rst_fall_ib)*1e12
echo "rst_end_gap_ib_180_ps = $&gap"
meas tran ev_rise_qa when v(evqa)=$half rise=1 td=14n
let window_qa = ev_rise_qa - 1.5n
meas tran ev_fall_qa when v(evqa)=$half fall=1 td=ev_rise_qa
meas tran rst_rise_qa when v(rstqa)=$half rise=1 td=ev_rise_qa
meas tran rst_fall_qa when v(rstqa)=$half fall=1 td=rst_rise_qa
meas tran open_qa_90 when v(bank90_a)=$half fall=1 td=window_qa
meas tran close_qa_90 when v(bank90_a)=$half rise=1 td=ev_fall_qa
meas tran close_rst_qa_90 when v(bank90_a)=$half rise=1 td=rst_fall_qa
let gap = (ev_rise_qa - open_qa_90)*1e12
echo "ev_start_gap_qa_90_ps = $&gap"
let gap = (close_qa_90 - ev_fall_qa)*1e12
echo "ev_end_gap_qa_90_ps = $&gap"
let gap = (rst_rise_qa - open_qa_90)*1e12
echo "rst_start_gap_qa_90_ps = $&gap"
let gap = (close_rst_qa_90 - rst_fall_qa)*1e12
echo "rst_end_gap_qa_90_ps = $&gap"
meas tran open_qa_270 when v(bank270_a)=$half fall=1 td=window_qa
meas tran close_qa_270 when v(bank270_a)=$half rise=1 td=ev_fall_qa
meas tran close_rst_qa_270 when v(bank270_a)=$half rise=1 td=rst_fall_qa
let gap = (ev_rise_qa - open_qa_270)*1e12
echo "ev_start_gap_qa_270_ps = $&gap"
let gap = (close_qa_270 - ev_fall_qa)*1e12
echo "ev_end_gap_qa_270_ps = $&gap"
let gap = (rst_rise_qa - open_qa_270)*1e12
echo "rst_start_gap_qa_270_ps = $&gap"
let gap = (close_rst_qa_270 - rst_fall_qa)*1e12
echo "rst_end_gap_qa_270_ps = $&gap"
meas tran ev_rise_qb when v(evqb)=$half rise=1 td=14n
let window_qb = ev_rise_qb - 1.5n
meas tran ev_fall_qb when v(evqb)=$half fall=1 td=ev_rise_qb
meas tran rst_rise_qb when v(rstqb)=$half rise=1 td=ev_rise_qb
meas tran rst_fall_qb when v(rstqb)=$half fall=1 td=rst_rise_qb
meas tran open_qb_90 when v(bank90_b)=$half fall=1 td=window_qb
meas tran close_qb_90 when v(bank90_b)=$half rise=1 td=ev_fall_qb
meas tran close_rst_qb_90 when v(bank90_b)=$half rise=1 td=rst_fall_qb
let gap = (ev_rise_qb - open_qb_90)*1e12
echo "ev_start_gap_qb_90_ps = $&gap"
let gap = (close_qb_90 - ev_fall_qb)*1e12
echo "ev_end_gap_qb_90_ps = $&gap"
let gap = (rst_rise_qb - open_qb_90)*1e12
echo "rst_start_gap_qb_90_ps = $&gap"
let gap = (close_rst_qb_90 - rst_fall_qb)*1e12
echo "rst_end_gap_qb_90_ps = $&gap"
meas tran open_qb_270 when v(bank270_b)=$half fall=1 td=window_qb
meas tran close_qb_270 when v(bank270_b)=$half rise=1 td=ev_fall_qb
meas tran close_rst_qb_270 when v(bank270_b)=$half rise=1 td=rst_fall_qb
let gap = (ev_rise_qb - open_qb_270)*1e12
echo "ev_start_gap_qb_270_ps = $&gap"
let gap = (close_qb_270 - ev_fall_qb)*1e12
echo "ev_end_gap_qb_270_ps = $&gap"
let gap = (rst_rise_qb - open_qb_270)*1e12
echo "rst_start_gap_qb_270_ps = $&gap"
let gap = (close_rst_qb_270 - rst_fall_qb)*1e12
echo "rst_end_gap_qb_270_ps = $&gap"

* strobe: the rising edge must lie inside an I and a Q share state, ahead of both resets. The
* share state that holds it is the later of the A and B ones that start before it.
meas tran strobe_1 when v(strb)=$half rise=1 td=14n
let window_1 = strobe_1 - 4n
meas tran ea_1i when v(evia)=$half rise=1 td=window_1
meas tran eb_1i when v(evib)=$half rise=1 td=window_1
meas tran ra_1i when v(rstia)=$half rise=1 td=window_1
meas tran rb_1i when v(rstib)=$half rise=1 td=window_1
let start = ea_1i
let reset = ra_1i
if (eb_1i lt strobe_1) & ((eb_1i gt ea_1i) | (ea_1i gt strobe_1))
  let start = eb_1i
  let reset = rb_1i
end
let settle = (strobe_1 - start)*1e12
let hold = (reset - strobe_1)*1e12
echo "strobe_1_after_ev_i_ps = $&settle"
echo "strobe_1_before_rst_i_ps = $&hold"
meas tran ea_1q when v(evqa)=$half rise=1 td=window_1
meas tran eb_1q when v(evqb)=$half rise=1 td=window_1
meas tran ra_1q when v(rstqa)=$half rise=1 td=window_1
meas tran rb_1q when v(rstqb)=$half rise=1 td=window_1
let start = ea_1q
let reset = ra_1q
if (eb_1q lt strobe_1) & ((eb_1q gt ea_1q) | (ea_1q gt strobe_1))
  let start = eb_1q
  let reset = rb_1q
end
let settle = (strobe_1 - start)*1e12
let hold = (reset - strobe_1)*1e12
echo "strobe_1_after_ev_q_ps = $&settle"
echo "strobe_1_before_rst_q_ps = $&hold"
meas tran strobe_2 when v(strb)=$half rise=2 td=14n
let window_2 = strobe_2 - 4n
meas tran ea_2i when v(evia)=$half rise=1 td=window_2
meas tran eb_2i when v(evib)=$half rise=1 td=window_2
meas tran ra_2i when v(rstia)=$half rise=1 td=window_2
meas tran rb_2i when v(rstib)=$half rise=1 td=window_2
let start = ea_2i
let reset = ra_2i
if (eb_2i lt strobe_2) & ((eb_2i gt ea_2i) | (ea_2i gt strobe_2))
  let start = eb_2i
  let reset = rb_2i
end
let settle = (strobe_2 - start)*1e12
let hold = (reset - strobe_2)*1e12
echo "strobe_2_after_ev_i_ps = $&settle"
echo "strobe_2_before_rst_i_ps = $&hold"
meas tran ea_2q when v(evqa)=$half rise=1 td=window_2
meas tran eb_2q when v(evqb)=$half rise=1 td=window_2
meas tran ra_2q when v(rstqa)=$half rise=1 td=window_2
meas tran rb_2q when v(rstqb)=$half rise=1 td=window_2
let start = ea_2q
let reset = ra_2q
if (eb_2q lt strobe_2) & ((eb_2q gt ea_2q) | (ea_2q gt strobe_2))
  let start = eb_2q
  let reset = rb_2q
end
let settle = (strobe_2 - start)*1e12
let hold = (reset - strobe_2)*1e12
echo "strobe_2_after_ev_q_ps = $&settle"
echo "strobe_2_before_rst_q_ps = $&hold"
.endc
.end
