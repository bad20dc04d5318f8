* tomquad_monitor block testbench

.param duty=0.5
.param period=625p
.param edge=30p

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* CK and CKB as the phase generator's drivers give them, complementary with a set duty
* CKB is low while CK is high, so its own duty is 1 - duty.
VCK ckgen 0 PULSE(0 {vdd} 0 {edge} {edge} {duty*period-edge} {period})
RCK ckgen ck 100
VCKB ckbgen 0 PULSE({vdd} 0 0 {edge} {edge} {duty*period-edge} {period})
RCKB ckbgen ckb 100

XMON ck ckb mon_hi mon_lo vdd vss tomquad_monitor
CHI mon_hi 0 10f
* estimated wire load
CLO mon_lo 0 10f
* estimated wire load

* averages started near their final values
.ic v(xmon.a1k)={duty*vdd*0.875} v(xmon.a2k)={duty*vdd*0.75} v(xmon.a3k)={duty*vdd*0.7425}
+ v(xmon.a1b)={(1-duty)*vdd*0.875} v(xmon.a2b)={(1-duty)*vdd*0.75} v(xmon.a3b)={(1-duty)*vdd*0.7425}

.options method=gear reltol=1e-4
.tran 2p 60n 0 10p

.control
set num_threads=1
save v(mon_hi) v(mon_lo) v(xmon.a2k) v(xmon.a2b) v(xmon.a3k) v(xmon.a3b) i(VDD)

* decisions across the dead zone, duty in steps of 0.1 %
foreach d 4960 4970 4980 4990 5000 5010 5020 5030 5040
  alterparam duty=$d/10000
  reset
  run
  let supply = v(vdd)[0]
  meas tran hi avg v(mon_hi) from=50n to=60n > /dev/null
  meas tran lo avg v(mon_lo) from=50n to=60n > /dev/null
  let hi_state = hi/supply
  let lo_state = lo/supply
  echo "mon_hi_duty{$d} = $&hi_state"
  echo "mon_lo_duty{$d} = $&lo_state"
end

* ripple and supply current at the centre
alterparam duty=0.5
reset
run
let difference = v(xmon.a2k) - v(xmon.a2b)
meas tran ripple_max max difference from=50n to=60n > /dev/null
meas tran ripple_min min difference from=50n to=60n > /dev/null
meas tran iavg avg i(VDD) from=50n to=60n > /dev/null
let ripple = (ripple_max - ripple_min)*1000
let power = -iavg*v(vdd)[0]*1000
echo "ripple_mv = $&ripple"
echo "power_mw = $&power"
.endc

.end
