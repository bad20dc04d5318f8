tomquad gm common-mode loop bench

* supply and bias
VDD vdd 0 {vdd}
IBIAS 0 ibias dc 100u
XBIAS ibias vcma vshift vbn vdd 0 tomquad_bias

* inputs terminated by the source and match, signal off
RSP 0 srcp 50
RSN 0 srcn 50
XMATCH srcp srcn rfp rfn tomquad_match
.include benches/lib/tomquad_match.sp

* loop broken between CMO and CMG
XGM rfp rfn iop ion iqp iqn vcma vbn cmo cmg vdd 0 tomquad_gm
VZ cmg cmo dc 0 ac 1
IZ 0 cmg dc 0 ac 0

* each output holds one unit capacitor of the array in a static phase
XCUA iop 0 cap_cmim w=22.36u l=22.36u
XCUB ion 0 cap_cmim w=22.36u l=22.36u
XCUC iqp 0 cap_cmim w=22.36u l=22.36u
XCUD iqn 0 cap_cmim w=22.36u l=22.36u
CPA iop 0 0.12p $ estimated drain load
CPB ion 0 0.12p $ estimated drain load
CPC iqp 0 0.12p $ estimated drain load
CPD iqn 0 0.12p $ estimated drain load

.control
set num_threads=1

* voltage and current injection (Middlebrook)
ac dec 40 1e3 10e9
let tv = -v(cmo)/v(cmg)
alter @vz[acmag] = 0
alter @iz[acmag] = 1
ac dec 40 1e3 10e9
let ix = i(vz)
let ti = ix/(1-ix)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = abs(t)
let tph = 180/pi*cph(t)

* unity crossing and margin
let n = length(tmag)
let k = 1
let unity = 0
let pm = 0
while k lt n
  if (tmag[k-1] ge 1) and (tmag[k] lt 1)
    if unity eq 0
      let frac = (log10(tmag[k-1]))/(log10(tmag[k-1]) - log10(tmag[k]))
      let unity = real(frequency[k-1]) * (real(frequency[k])/real(frequency[k-1]))^frac
      let pm = 180 + tph[k-1] + frac*(tph[k] - tph[k-1])
    end
  end
  let k = k + 1
end
let dc_loop_db = 20*log10(tmag[0])
if unity gt 0
  let unity_mhz = unity/1e6
  echo "dc_loop_gain_db = $&dc_loop_db"
  echo "unity_mhz = $&unity_mhz"
  echo "phase_margin_deg = $&pm"
else
  echo "cmfb: loop gain never crosses unity, dc gain $&dc_loop_db dB"
  quit 1
end
op
let vcm = (v(iop)+v(ion)+v(iqp)+v(iqn))/4 - v(vcma)
let vcm_mv = 1e3*vcm
echo "drain_cm_error_mv = $&vcm_mv"
.endc
.end
