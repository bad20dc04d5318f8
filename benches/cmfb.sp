tomquad gm common-mode loop bench

* supply and bias
VDD vdd 0 {vdd}
IBIAS 0 ibias dc 100u
XBIAS ibias vcma vbn vref vdd 0 tomquad_bias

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

* negative feedback at DC and the worst margin over every unity crossing
.include benches/lib/loop_margin.inc

op
let vcm = (v(iop)+v(ion)+v(iqp)+v(iqn))/4 - v(vcma)
let vcm_mv = 1e3*vcm
echo "drain_cm_error_mv = $&vcm_mv"
.endc
.end
