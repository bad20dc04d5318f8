tomquad gm noise figure estimate
.include benches/lib/tomquad_match.sp

* supply and bias
VDD vdd 0 {vdd}
IBIAS 0 ibias dc 100u
XBIAS ibias vcma vshift vbn vdd 0 tomquad_bias
XGM rfp rfn iop ion iqp iqn vcma vbn cmo cmo vdd 0 tomquad_gm

* 100 ohm differential source, one volt of EMF
VSP sp 0 dc 0 ac 0.5
VSN sn 0 dc 0 ac 0.5 180
RSP sp srcp 50
RSN sn srcn 50
XMATCH srcp srcn rfp rfn tomquad_match

* outputs held at VCMA, I output current IOP - ION read as a voltage
EHOLD hold 0 vcma 0 1
VIOP iop hold 0
VION ion hold 0
VIQP iqp hold 0
VIQN iqn hold 0
HIOP nip 0 VIOP 1
HION nout nip VION -1

* followers at their lifted input level, each into 2 pF
EBX bx vshift vcma 0 1
VBIP bxip bx dc 0 ac 0
VBIN bxin bx dc 0 ac 0
VBQP bxqp bx 0
VBQN bxqn bx 0
XBUF bxip bxin bxqp bxqn oip oin oqp oqn vbn vdd 0 tomquad_buffer
XCLA oip 0 cap_cmim w=36.5u l=36.5u
XCLB oin 0 cap_cmim w=36.5u l=36.5u
XCLC oqp 0 cap_cmim w=36.5u l=36.5u
XCLD oqn 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
let kt = 1.380649e-23*(273.15+27)
let fc = 2.4e9
let band = 200e6
let cu = 0.75e-12
let cp = 0.12e-12
let fold = 11

* gain at the carrier
ac lin 1 2.4G 2.4G
let gd = abs(v(nout))/abs(v(rfp)-v(rfn))
let kp = cu/(cu+2*cp)
let conv = kp*2*gd/(2*pi*fc*cu)

* gm, match and source within fc plus and minus 100 MHz
noise v(nout) VSP lin 21 2.3G 2.5G 1
setplot noise1
let s_tot = mean(onoise_spectrum^2)
let s_src = mean(onoise_rsp^2 + onoise_rsn^2)
let n1 = "onoise_r.xmatch.rsh"
let n2 = "onoise_r.xmatch.xcsp.r1"
let n3 = "onoise_r.xmatch.xcsn.r1"
let n4 = "onoise_n.xgm.xrtp.nr1"
let n5 = "onoise_n.xgm.xrtn.nr1"
let n6 = "onoise_n.xgm.xrtg.nr1"
let n7 = "onoise_n.xgm.xrna.nr1"
let n8 = "onoise_n.xgm.xrnb.nr1"
let n9 = "onoise_n.xgm.xrpa.nr1"
let n10 = "onoise_n.xgm.xrpb.nr1"
let n11 = "onoise_n.xgm.xrdn.nr1"
let s_term = mean(n1^2+n2^2+n3^2+n4^2+n5^2+n6^2+n7^2+n8^2+n9^2+n10^2)
let s_deg = mean(n11^2)
let s_gm = s_tot - s_src - s_term

* source noise on the I output, in volts squared
let vg2_src = s_src*band/(ac1.gd^2)
let vo2_src = ac1.conv^2*vg2_src

* sampling and reset on eight units per node, XIP - XIN
let vo2_ktc = kt/(2*cu)

* followers, whole band, referred to their inputs
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vbip[acmag] = 0.5
alter @vbin[acmag] = 0.5
alter @vbin[acphase] = 180
ac lin 1 10e6 10e6
let gbuf = abs(v(oip)-v(oin))
noise v(oip,oin) VBIP dec 20 1e3 20e9
let vo2_buf = onoise_total^2/(ac2.gbuf^2)

let f_term = noise1.s_term/noise1.s_src
let f_gm = fold*noise1.s_gm/noise1.s_src
let f_ktc = noise1.vo2_ktc/noise1.vo2_src
let f_buf = vo2_buf/noise1.vo2_src
let nf_db = 10*log10(1 + f_term + f_gm + f_ktc + f_buf)
let deg_share_pct = 100*noise1.s_deg/noise1.s_gm
let ok = (noise1.s_src gt 0) and (noise1.s_gm gt 0) and (ac2.gbuf gt 0.5) and (ac2.gbuf lt 2)
if ok
  echo "Noise figure is an estimate: .noise of the gm with the source and match, folding by 11, kT/C and followers."
  echo "f_term = $&f_term"
  echo "f_gm = $&f_gm"
  echo "f_ktc = $&f_ktc"
  echo "f_buf = $&f_buf"
  echo "nf_db = $&nf_db"
  echo "rdeg_share_pct = $&deg_share_pct"
else
  echo "noise: a term could not be formed"
  quit 1
end
.endc
.end
