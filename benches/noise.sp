tomquad noise figure estimate
.include ../cells/tomquad_top.sp
.include lib/tomquad_match.sp
.param code=16 code_after=16 code_switch=100n

* whole chain for the conversion gain, driven by a carrier that flips phase
.include lib/chain.inc
.param amp=0.05
Venvelope envelope 0 PWL(0 0 7.98n 0 8n 1 17.98n 1 18n -1 27.98n -1 28n 0)
Bemfp emfp 0 V=0.5*amp*v(envelope)*cos(2*pi*2.4e9*time)
Bemfn emfn 0 V=-0.5*amp*v(envelope)*cos(2*pi*2.4e9*time)

* gm block with its own bias, source and match for .noise
VGDD gdd 0 {vdd}
IGBIAS 0 gbias dc 100u
XGBIAS gbias gvcma gvbn gvref gdd 0 tomquad_bias
XGM grfp grfn giop gion giqp giqn gvcma gvbn gcmo gcmo gdd 0 tomquad_gm
VSP gsp 0 dc 0 ac 0.5
VSN gsn 0 dc 0 ac 0.5 180
RSP gsp gsrcp 50
RSN gsn gsrcn 50
XGMATCH gsrcp gsrcn grfp grfn tomquad_match

* gm outputs on one array unit each
XCUA giop 0 cap_cmim w=22.36u l=22.36u
XCUB gion 0 cap_cmim w=22.36u l=22.36u
XCUC giqp 0 cap_cmim w=22.36u l=22.36u
XCUD giqn 0 cap_cmim w=22.36u l=22.36u

* followers alone, each held at VREF by the charge of two banks (6 pF) and a 1 Mohm bias resistor,
* whose own noise is taken out of the sum, each into 2 pF
XRBIP gvref bxip 0 rppd w=0.5u l=1900u
XRBIN gvref bxin 0 rppd w=0.5u l=1900u
XRBQP gvref bxqp 0 rppd w=0.5u l=1900u
XRBQN gvref bxqn 0 rppd w=0.5u l=1900u
XCBIP bxip 0 cap_cmim w=63.2u l=63.2u
XCBIN bxin 0 cap_cmim w=63.2u l=63.2u
XCBQP bxqp 0 cap_cmim w=63.2u l=63.2u
XCBQN bxqn 0 cap_cmim w=63.2u l=63.2u
VBIP bxip bxipin dc 0 ac 0
XBUFN bxipin bxin bxqp bxqn boip boin boqp boqn gvbn gdd 0 tomquad_buffer
XCLA boip 0 cap_cmim w=36.5u l=36.5u
XCLB boin 0 cap_cmim w=36.5u l=36.5u
XCLC boqp 0 cap_cmim w=36.5u l=36.5u
XCLD boqn 0 cap_cmim w=36.5u l=36.5u

.tran 10p 34n

.control
set num_threads=1
let kt = 1.380649e-23*(273.15+27)
let band = 200e6
let cu = 0.75e-12
let fold = 11
let src_in_band = 4*kt*100*band
let amp = 0.05

* gm, match and source within fc plus and minus 100 MHz
noise v(giop,gion) VSP lin 21 2.3G 2.5G 1
setplot noise1
let s_tot = mean(onoise_spectrum^2)
let s_src = mean(onoise_rsp^2 + onoise_rsn^2)
let n1 = onoise_r.xgmatch.rsh
let n2 = onoise_r.xgmatch.xcsp.r1
let n3 = onoise_r.xgmatch.xcsn.r1
let n4 = onoise_n.xgm.xrtp.nr1
let n5 = onoise_n.xgm.xrtn.nr1
let n6 = onoise_n.xgm.xrtg.nr1
let n7 = onoise_n.xgm.xrna.nr1
let n8 = onoise_n.xgm.xrnb.nr1
let n9 = onoise_n.xgm.xrpa.nr1
let n10 = onoise_n.xgm.xrpb.nr1
let s_term = mean(n1^2+n2^2+n3^2+n4^2+n5^2+n6^2+n7^2+n8^2+n9^2+n10^2)
let s_halves = mean(onoise_n.xgm.xnai.nsg13_lv_nmos^2 + onoise_n.xgm.xnbi.nsg13_lv_nmos^2 + onoise_n.xgm.xpai.nsg13_lv_pmos^2 + onoise_n.xgm.xpbi.nsg13_lv_pmos^2)
let s_gm = s_tot - s_src - s_term
let f_term = s_term/s_src
let f_gm = fold*s_gm/s_src
let halves_share_pct = 100*s_halves/s_gm
set f_term = $&f_term
set f_gm = $&f_gm
set halves_share_pct = $&halves_share_pct

* followers, whole band at their outputs
noise v(boip,boin) VBIP dec 20 1e3 20e9 1
setplot noise3
let density_all = onoise_spectrum^2
let density_bias = onoise_n.xrbip.nr1^2 + onoise_n.xrbin.nr1^2
let total_all = integ(density_all)
let total_bias = integ(density_bias)
let last = length(total_all) - 1
let vo2_buf = total_all[last] - total_bias[last]
let bias_share_pct = 100*total_bias[last]/total_all[last]
set vo2_buf = $&vo2_buf
set bias_share_pct = $&bias_share_pct

* conversion gain of the chain from the carrier's EMF, I and Q taken together
* Samples two frames apart stand for the two carrier phases once both are settled, so the
* largest such difference is twice the gain times the EMF amplitude.
save v(strb) v(xdut.xip) v(xdut.xin) v(xdut.xqp) v(xdut.xqn) v(oip) v(oin) v(oqp) v(oqn)
run
let strb = v(strb)
let xi = v(xdut.xip)-v(xdut.xin)
let xq = v(xdut.xqp)-v(xdut.xqn)
let oi = v(oip)-v(oin)
let oq = v(oqp)-v(oqn)
let edges = 0
let si = vector(16)
let sq = vector(16)
let ti = vector(16)
let tq = vector(16)
let threshold = 0.5*vecmax(strb)
let k = 1
let npoints = length(time)
while k lt npoints
  if (strb[k-1] lt threshold) and (strb[k] ge threshold) and (time[k] gt 5e-9) and (edges lt 16)
    let si[edges] = xi[k]
    let sq[edges] = xq[k]
    let ti[edges] = oi[k]
    let tq[edges] = oq[k]
    let edges = edges + 1
  end
  let k = k + 1
end
let dx = 0
let dout = 0
let k = 0
while k lt edges - 2
  let d = sqrt((si[k]-si[k+2])^2 + (sq[k]-sq[k+2])^2)
  if d gt dx
    let dx = d
  end
  let d = sqrt((ti[k]-ti[k+2])^2 + (tq[k]-tq[k+2])^2)
  if d gt dout
    let dout = d
  end
  let k = k + 1
end
let amp = 0.05
let gain_x = dx/(2*amp)
let gain_o = dout/(2*amp)
let gain_x_db = 20*log10(gain_x)
let gain_o_db = 20*log10(gain_o)

* terms referred to the source noise on the I output
* kT/C is sampled and reset on eight units a node, XIP - XIN.
let vo2_ktc = kt/(2*cu)
let vo2_src_x = gain_x^2*src_in_band
let vo2_src_o = gain_o^2*src_in_band
let f_term = $f_term
let f_gm = $f_gm
let halves_share_pct = $halves_share_pct
let vo2_buf = $vo2_buf
let f_ktc = vo2_ktc/vo2_src_x
let f_buf = vo2_buf/vo2_src_o
let nf_db = 10*log10(1 + f_term + f_gm + f_ktc + f_buf)
let ok = (edges ge 5) and (gain_x gt 0.01) and (gain_o gt 0.01) and (f_term gt 0) and (f_gm gt 0) and (vo2_buf gt 0)
if ok
  echo "Noise figure is an estimate: .noise of the gm with source and match folded by 11, kT/C, and the followers, over the gains of a transient of the chain."
  echo "strobe_edges = $&edges"
  echo "gain_xi_db = $&gain_x_db"
  echo "gain_oi_db = $&gain_o_db"
  echo "f_term = $&f_term"
  echo "f_gm = $&f_gm"
  echo "f_ktc = $&f_ktc"
  echo "f_buf = $&f_buf"
  echo "halves_share_pct = $&halves_share_pct"
  echo "follower_bias_share_pct = $bias_share_pct"
  echo "nf_db = $&nf_db"
else
  echo "noise: a term could not be formed (strobe edges $&edges, gains $&gain_x and $&gain_o)"
  quit 1
end
.endc
.end
