* tomquad_phasegen block testbench

.param code=16
.param tstop=14n

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* bench clock, 1.6 GHz through 50 ohm with 30 ps edges
VCK ckgen 0 PULSE(0 {vdd} 0.1n 30p 30p 282.5p 625p)
RCK ckgen ckin 50

* reset released at 1 ns
VRST rstb 0 PWL(0 0 1n 0 1.03n {vdd})

* duty code, static bits
VD4 duty4 0 {vdd*(floor(code/16)-2*floor(code/32))}
VD3 duty3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VD2 duty2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VD1 duty1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VD0 duty0 0 {vdd*(floor(code)-2*floor(code/2))}

XDUT ckin rstb duty4 duty3 duty2 duty1 duty0 p0 p90 p180 p270 ck ckb rstq vdd vss tomquad_phasegen

* phase lines, switch gates and wire
CP0 p0 0 0.2p
* estimated wire load
CP90 p90 0 0.2p
* estimated wire load
CP180 p180 0 0.2p
* estimated wire load
CP270 p270 0 0.2p
* estimated wire load

.options method=gear reltol=1e-4
.tran 1p {tstop} 0 2p

.control
set num_threads=1
save v(p0) v(p90) v(p180) v(p270) v(ck) v(ckb) v(rstq) v(vdd) i(VDD)

* reset state and start-up at the middle code
alterparam code=16
reset
run
let supply = v(vdd)[0]
let half = supply/2
let lo = 0.1*supply
let hi = 0.9*supply
set halfv = $&half
set lov = $&lo
set hiv = $&hi
meas tran r_p0 find v(p0) at=0.95n > /dev/null
meas tran r_p90 find v(p90) at=0.95n > /dev/null
meas tran r_p180 find v(p180) at=0.95n > /dev/null
meas tran r_p270 find v(p270) at=0.95n > /dev/null
meas tran t_q0 when v(rstq)=half fall=1 > /dev/null
meas tran t_p0 when v(p0)=half rise=1 > /dev/null
meas tran t_p90 when v(p90)=half rise=1 > /dev/null
meas tran t_p180 when v(p180)=half fall=1 > /dev/null
let reset_ok = (r_p0 lt lo) * (r_p90 lt lo) * (r_p180 gt hi) * (r_p270 gt hi)
let first_gap = t_p90 - t_p0
let start_ok = (t_p0 gt t_q0) * (first_gap gt 200p) * (first_gap lt 450p)
echo "reset_ok = $&reset_ok"
echo "start_ok = $&start_ok"
echo "rstq_release_ns = $&t_q0" 

* quadrature, clock skew and edges in steady state
* Edges are found after 8 ns and after each other, so the start-up order does not matter.
meas tran a0 when v(p0)=half rise=1 td=8n > /dev/null
set a0v = $&a0
meas tran a90 when v(p90)=half rise=1 td=$a0v > /dev/null
meas tran a180 when v(p180)=half rise=1 td=$a0v > /dev/null
set a180v = $&a180
meas tran a270 when v(p270)=half rise=1 td=$a180v > /dev/null
meas tran ck_r when v(ck)=half rise=1 td=8n > /dev/null
set ckrv = $&ck_r
meas tran ck_f when v(ck)=half fall=1 td=$ckrv > /dev/null
set ckfv = $&ck_f
meas tran ck_avg avg v(ck) from=8n to=13n > /dev/null
let q_skew = (a90 - a0 - 312.5p)*1e12
let q_skew_opposite = (a270 - a180 - 312.5p)*1e12
let i_skew = (a180 - a0 - 625p)*1e12
let ckb_from = ck_r - 100p
set ckbfv = $&ckb_from
meas tran ckb_f when v(ckb)=half fall=1 td=$ckbfv > /dev/null
let ckb_from = ck_f - 100p
set ckbrv = $&ckb_from
meas tran ckb_r when v(ckb)=half rise=1 td=$ckbrv > /dev/null
let sk1 = abs(ck_r - ckb_f)
let sk2 = abs(ck_f - ckb_r)
let ck_skew = sk1*1e12
if sk2 gt sk1
  let ck_skew = sk2*1e12
end
let ck_duty = ck_avg/supply*100
echo "q_skew_ps = $&q_skew"
echo "q_skew_opposite_ps = $&q_skew_opposite"
echo "i_skew_ps = $&i_skew"
echo "ck_skew_ps = $&ck_skew"
echo "ck_duty_pct = $&ck_duty"

foreach phase p0 p90 p180 p270
  meas tran t_start when v($phase)=$halfv rise=1 td=8n > /dev/null
  let t_from = t_start - 100p
  set startv = $&t_from
  meas tran er_$phase trig v($phase) val=$lov rise=1 td=$startv targ v($phase) val=$hiv rise=1 td=$startv > /dev/null
  meas tran ef_$phase trig v($phase) val=$hiv fall=1 td=$startv targ v($phase) val=$lov fall=1 td=$startv > /dev/null
end
let edges = vector(8)
let edges[0] = er_p0
let edges[1] = ef_p0
let edges[2] = er_p90
let edges[3] = ef_p90
let edges[4] = er_p180
let edges[5] = ef_p180
let edges[6] = er_p270
let edges[7] = ef_p270
let edge_max = maximum(edges)*1e12
let edge_min = minimum(edges)*1e12
let edge_rise = er_p0*1e12
let edge_fall = ef_p0*1e12
echo "edge_ps = $&edge_max"
echo "edge_min_ps = $&edge_min"
echo "edge_rise_ps = $&edge_rise"
echo "edge_fall_ps = $&edge_fall"

* supply current over four output periods
meas tran iavg avg i(VDD) from=8n to=13n > /dev/null
let idd = -iavg*1000
let pwr = idd*supply
echo "idd_ma = $&idd"
echo "power_mw = $&pwr"

* quadrature against code
foreach c 0 8 15 17 24 31
  alterparam code=$c
  reset
  run
  meas tran b0 when v(p0)=$halfv rise=1 td=8n > /dev/null
  set b0v = $&b0
  meas tran b90 when v(p90)=$halfv rise=1 td=$b0v > /dev/null
  let qs = (b90 - b0 - 312.5p)*1e12
  echo "q_skew_code{$c}_ps = $&qs"
end
.endc

.end
