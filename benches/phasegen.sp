* tomquad_phasegen block testbench

.param code=16
.param ckwire=20f
.param phasewire=50f
.param tstop=16n

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* bench clock and reset as in the chain benches, so the first P0 edge is the chain's
VCK ckgen 0 PULSE(0 {vdd} 0 30p 30p 282.5p 625p)
RCK ckgen ckin 50
VRST rstgen 0 PWL(0 0 2.17n 0 2.2n {vdd})
RRST rstgen rstb 1k

* duty code, static bits
VD4 duty4 0 {vdd*(floor(code/16)-2*floor(code/32))}
VD3 duty3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VD2 duty2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VD1 duty1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VD0 duty0 0 {vdd*(floor(code)-2*floor(code/2))}

XDUT ckin rstb duty4 duty3 duty2 duty1 duty0 p0 p90 p180 p270 ck ckb rstq vdd vss tomquad_phasegen

* CK and CKB loads: the monitor and the wire
XMON ck ckb mon_hi mon_lo vdd vss tomquad_monitor
CWCK ck 0 {ckwire}
CWCKB ckb 0 {ckwire}

* phase line loads and wire
XLP0 p0 vdd tomquad_phasegen_bench_load
XLP90 p90 vdd tomquad_phasegen_bench_load
XLP180 p180 vdd tomquad_phasegen_bench_load
XLP270 p270 vdd tomquad_phasegen_bench_load
CWP0 p0 0 {phasewire}
CWP90 p90 0 {phasewire}
CWP180 p180 0 {phasewire}
CWP270 p270 0 {phasewire}

* One phase line: the 20 um PHASE switches of both banks of both sides and the clock pins of four
* TSPC counter flops
.subckt tomquad_phasegen_bench_load P VDD
XSW1 s1 P 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
XSW2 s2 P 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
XSW3 s3 P 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
XSW4 s4 P 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
XF1 P VDD tomquad_phasegen_bench_flopclock
XF2 P VDD tomquad_phasegen_bench_flopclock
XF3 P VDD tomquad_phasegen_bench_flopclock
XF4 P VDD tomquad_phasegen_bench_flopclock
.ends tomquad_phasegen_bench_load

* clock pin of the sequencer's TSPC flop: two 1 um pmos, a 1 um and a 2 um nmos
.subckt tomquad_phasegen_bench_flopclock P VDD
XM2 x2 P VDD VDD sg13_lv_pmos w=1u l=0.13u
XM5 x5 P VDD VDD sg13_lv_pmos w=1u l=0.13u
XM7 x7 P 0 0 sg13_lv_nmos w=1u l=0.13u
XM10 x10 P 0 0 sg13_lv_nmos w=2u l=0.13u
.ends tomquad_phasegen_bench_flopclock

.options method=gear reltol=1e-4
.tran 1p {tstop} 0 2p

.control
set num_threads=1
save v(p0) v(p90) v(p180) v(p270) v(ck) v(ckb) v(rstq) v(rstb) v(vdd) i(VDD)

* start-up, steady state and edges at the estimated loads, then at twice the wire on CK, CKB and
* the phase lines
foreach heavy 0 1
  if $heavy = 1
    alterparam ckwire=40f
    alterparam phasewire=100f
    set tag = "_heavy"
  else
    set tag = ""
  end
  reset
  run
  let supply = v(vdd)[0]
  let half = supply/2
  let lo = 0.1*supply
  let hi = 0.9*supply
  set halfv = $&half
  set lov = $&lo
  set hiv = $&hi

  * reset state, and the first P0 edge after release
  meas tran r_p0 find v(p0) at=2.1n > /dev/null
  meas tran r_p90 find v(p90) at=2.1n > /dev/null
  meas tran r_p180 find v(p180) at=2.1n > /dev/null
  meas tran r_p270 find v(p270) at=2.1n > /dev/null
  meas tran t_rel when v(rstb)=half rise=1 > /dev/null
  meas tran t_q0 when v(rstq)=half fall=1 > /dev/null
  meas tran t_p0 when v(p0)=half rise=1 > /dev/null
  meas tran t_p90 when v(p90)=half rise=1 > /dev/null
  let reset_ok = (r_p0 lt lo) * (r_p90 lt lo) * (r_p180 gt hi) * (r_p270 gt hi)
  let first_gap = t_p90 - t_p0
  let start_ok = (t_p0 gt t_q0) * (first_gap gt 200p) * (first_gap lt 450p)
  let first_p0 = t_p0*1e9
  echo "reset_ok{$tag} = $&reset_ok"
  echo "start_ok{$tag} = $&start_ok"
  echo "first_p0{$tag}_ns = $&first_p0"

  * distance of the reset release from the nearest CK rising edge, which sets the first P0 edge
  meas tran ck_before when v(ck)=half rise=LAST from=0 to=$&t_rel > /dev/null
  meas tran ck_after when v(ck)=half rise=1 td=$&t_rel > /dev/null
  let margin_before = (t_rel - ck_before)*1e12
  let margin_after = (ck_after - t_rel)*1e12
  let release_margin = margin_before
  if margin_after lt margin_before
    let release_margin = margin_after
  end
  echo "release_margin{$tag}_ps = $&release_margin"

  * divider count: every P0 period over the last 4 ns is two CK periods
  meas tran p0_a when v(p0)=half rise=1 td=11n > /dev/null
  meas tran p0_b when v(p0)=half rise=4 td=11n > /dev/null
  let p0_period = (p0_b - p0_a)/3*1e12
  echo "p0_period{$tag}_ps = $&p0_period"

  * quadrature and CK skew in steady state, edges found after 11 ns and after each other
  meas tran a0 when v(p0)=half rise=1 td=11n > /dev/null
  meas tran a90 when v(p90)=half rise=1 td=$&a0 > /dev/null
  meas tran a180 when v(p180)=half rise=1 td=$&a0 > /dev/null
  meas tran a270 when v(p270)=half rise=1 td=$&a180 > /dev/null
  meas tran ck_r when v(ck)=half rise=1 td=11n > /dev/null
  meas tran ck_f when v(ck)=half fall=1 td=$&ck_r > /dev/null
  let ckb_from = ck_r - 100p
  meas tran ckb_f when v(ckb)=half fall=1 td=$&ckb_from > /dev/null
  let ckb_from = ck_f - 100p
  meas tran ckb_r when v(ckb)=half rise=1 td=$&ckb_from > /dev/null
  let q_skew = (a90 - a0 - 312.5p)*1e12
  let q_skew_opposite = (a270 - a180 - 312.5p)*1e12
  let i_skew = (a180 - a0 - 625p)*1e12
  let sk1 = abs(ck_r - ckb_f)
  let sk2 = abs(ck_f - ckb_r)
  let ck_skew = sk1*1e12
  if sk2 gt sk1
    let ck_skew = sk2*1e12
  end
  echo "q_skew{$tag}_ps = $&q_skew"
  echo "q_skew_opposite{$tag}_ps = $&q_skew_opposite"
  echo "i_skew{$tag}_ps = $&i_skew"
  echo "ck_skew{$tag}_ps = $&ck_skew"

  * CK edges, 10 to 90 %
  let ck_from = ck_r - 150p
  meas tran ck_er trig v(ck) val=$lov rise=1 td=$&ck_from targ v(ck) val=$hiv rise=1 td=$&ck_from > /dev/null
  meas tran ck_ef trig v(ck) val=$hiv fall=1 td=$&ck_from targ v(ck) val=$lov fall=1 td=$&ck_from > /dev/null
  let ck_edge = ck_er*1e12
  if ck_ef gt ck_er
    let ck_edge = ck_ef*1e12
  end
  echo "ck_edge{$tag}_ps = $&ck_edge"

  * phase edges at the switch gates, 10 to 90 %
  let edges = vector(8)
  let index = 0
  foreach phase p0 p90 p180 p270
    meas tran t_start when v($phase)=$halfv rise=1 td=11n > /dev/null
    let t_from = t_start - 100p
    meas tran er trig v($phase) val=$lov rise=1 td=$&t_from targ v($phase) val=$hiv rise=1 td=$&t_from > /dev/null
    meas tran ef trig v($phase) val=$hiv fall=1 td=$&t_from targ v($phase) val=$lov fall=1 td=$&t_from > /dev/null
    let edges[index] = er
    let edges[index+1] = ef
    let index = index + 2
  end
  let edge_max = maximum(edges)*1e12
  let edge_min = minimum(edges)*1e12
  echo "edge{$tag}_ps = $&edge_max"
  echo "edge_min{$tag}_ps = $&edge_min"

  * supply current over four output periods, the monitor included
  meas tran iavg avg i(VDD) from=11n to=16n > /dev/null
  let pwr = -iavg*supply*1000
  echo "power{$tag}_mw = $&pwr"
end

* duty and quadrature against code at the estimated loads
alterparam ckwire=20f
alterparam phasewire=50f
foreach c 0 15 16 17 31
  alterparam code=$c
  reset
  run
  meas tran ck_avg avg v(ck) from=11n to=16n > /dev/null
  meas tran ckb_avg avg v(ckb) from=11n to=16n > /dev/null
  let ck_duty = ck_avg/v(vdd)[0]*100
  let ckb_duty = ckb_avg/v(vdd)[0]*100
  meas tran b0 when v(p0)=$halfv rise=1 td=11n > /dev/null
  meas tran b90 when v(p90)=$halfv rise=1 td=$&b0 > /dev/null
  let qs = (b90 - b0 - 312.5p)*1e12
  echo "ck_duty_code{$c}_pct = $&ck_duty"
  echo "ckb_duty_code{$c}_pct = $&ckb_duty"
  echo "q_skew_code{$c}_ps = $&qs"
end
.endc

.end
