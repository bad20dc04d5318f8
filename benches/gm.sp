tomquad gm block bench
.include benches/lib/tomquad_match.sp

* supply and bias
VDD vdd 0 {vdd}
VDDG vddg 0 {vdd}
IBIAS 0 ibias dc 100u
XBIAS ibias vcma vbn vref vdd 0 tomquad_bias
XGM rfp rfn iop ion iqp iqn vcma vbn cmo cmo vddg 0 tomquad_gm

* 100 ohm differential source, one volt of EMF, 0.5 V available
VSP emfp 0 dc 0 ac 0.5 sin(0 0 2.4G)
VSN emfn 0 dc 0 ac 0.5 180 sin(0 0 2.4G)
RSP emfp srcp 50
RSN emfn srcn 50
XMATCH srcp srcn rfp rfn tomquad_match

* outputs held at VCMA, stepped apart by VSWP and VSWN for the window swing
* The step is differential, so CMS and the CMFB stay where the chain keeps them.
EHOLD held 0 vcma 0 1
VSWP holdp held dc 0
VSWN holdn held dc 0
VIOP iop hiop dc 0 ac 0
VION ion hion dc 0 ac 0
VIQP iqp hiqp dc 0 ac 0
VIQN iqn hiqn dc 0 ac 0
RHIOP hiop holdp 1m
RHION hion holdn 1m
RHIQP hiqp holdp 1m
RHIQN hiqn holdn 1m

* differential output current as a voltage, for the noise run
HNIP nop 0 viop 1
HNIN non nop vion -1

* one array unit on each output, joined only while the hold is lifted
RLIOP iop uiop 1e9
RLION ion uion 1e9
RLIQP iqp uiqp 1e9
RLIQN iqn uiqn 1e9
XCUA uiop 0 cap_cmim w=22.36u l=22.36u
XCUB uion 0 cap_cmim w=22.36u l=22.36u
XCUC uiqp 0 cap_cmim w=22.36u l=22.36u
XCUD uiqn 0 cap_cmim w=22.36u l=22.36u

.control
set num_threads=1
set wr_singlescale

* operating point
* The imbalance is the current left in the held outputs over the NMOS halves' current.
op
let idd = -i(vddg)
let iout = i(viop)+i(vion)+i(viqp)+i(viqn)
let inmos = @n.xgm.xnai.nsg13_lv_nmos[ids] + @n.xgm.xnaq.nsg13_lv_nmos[ids] + @n.xgm.xnbi.nsg13_lv_nmos[ids] + @n.xgm.xnbq.nsg13_lv_nmos[ids]
let idd_ma = idd*1e3
let power_mw = idd*v(vddg)*1e3
let imbalance_pct = 100*iout/inmos
let v_vcma = v(vcma)
let v_drain = v(iop)
let v_gn = v(xgm.vgn)
let v_cmo = v(cmo)
let vcma_frac = v(vcma)/v(vdd)
let opok = (idd_ma gt 1) and (idd_ma lt 10)
if opok
  echo "idd_ma = $&idd_ma"
  echo "power_mw = $&power_mw"
  echo "imbalance_pct = $&imbalance_pct"
  echo "vgn_v = $&v_gn"
  echo "vcmo_v = $&v_cmo"
  echo "vdrain_v = $&v_drain"
  echo "vcma_v = $&v_vcma"
  echo "vcma_over_vdd = $&vcma_frac"
else
  echo "gm: operating point out of range, idd = $&idd_ma mA"
  quit 1
end

* saturation margins, vds - vdss of each half, positive while saturated
* Each half is read with its own drain at VCMA and 0.155 V under and over it (window swing and
* switch injection). IOP and IQP (side B) step against ION and IQN (side A), so CMS and the CMFB
* stay where the chain keeps them.
set margin_min = 1
alter vswp dc = 0
alter vswn dc = 0
op
let margin_xnai_mid_v = @n.xgm.xnai.nsg13_lv_nmos[vds] - @n.xgm.xnai.nsg13_lv_nmos[vdss]
let margin_xnaq_mid_v = @n.xgm.xnaq.nsg13_lv_nmos[vds] - @n.xgm.xnaq.nsg13_lv_nmos[vdss]
let margin_xnbi_mid_v = @n.xgm.xnbi.nsg13_lv_nmos[vds] - @n.xgm.xnbi.nsg13_lv_nmos[vdss]
let margin_xnbq_mid_v = @n.xgm.xnbq.nsg13_lv_nmos[vds] - @n.xgm.xnbq.nsg13_lv_nmos[vdss]
let margin_xpai_mid_v = @n.xgm.xpai.nsg13_lv_pmos[vds] - @n.xgm.xpai.nsg13_lv_pmos[vdss]
let margin_xpaq_mid_v = @n.xgm.xpaq.nsg13_lv_pmos[vds] - @n.xgm.xpaq.nsg13_lv_pmos[vdss]
let margin_xpbi_mid_v = @n.xgm.xpbi.nsg13_lv_pmos[vds] - @n.xgm.xpbi.nsg13_lv_pmos[vdss]
let margin_xpbq_mid_v = @n.xgm.xpbq.nsg13_lv_pmos[vds] - @n.xgm.xpbq.nsg13_lv_pmos[vdss]
echo "margin_xnai_mid_v = $&margin_xnai_mid_v"
echo "margin_xnaq_mid_v = $&margin_xnaq_mid_v"
echo "margin_xnbi_mid_v = $&margin_xnbi_mid_v"
echo "margin_xnbq_mid_v = $&margin_xnbq_mid_v"
echo "margin_xpai_mid_v = $&margin_xpai_mid_v"
echo "margin_xpaq_mid_v = $&margin_xpaq_mid_v"
echo "margin_xpbi_mid_v = $&margin_xpbi_mid_v"
echo "margin_xpbq_mid_v = $&margin_xpbq_mid_v"
let worst = $margin_min
if margin_xnai_mid_v lt worst
  let worst = margin_xnai_mid_v
end
if margin_xnaq_mid_v lt worst
  let worst = margin_xnaq_mid_v
end
if margin_xnbi_mid_v lt worst
  let worst = margin_xnbi_mid_v
end
if margin_xnbq_mid_v lt worst
  let worst = margin_xnbq_mid_v
end
if margin_xpai_mid_v lt worst
  let worst = margin_xpai_mid_v
end
if margin_xpaq_mid_v lt worst
  let worst = margin_xpaq_mid_v
end
if margin_xpbi_mid_v lt worst
  let worst = margin_xpbi_mid_v
end
if margin_xpbq_mid_v lt worst
  let worst = margin_xpbq_mid_v
end
set margin_min = $&worst

alter vswp dc = 0.155
alter vswn dc = -0.155
op
let margin_xnai_low_v = @n.xgm.xnai.nsg13_lv_nmos[vds] - @n.xgm.xnai.nsg13_lv_nmos[vdss]
let margin_xnaq_low_v = @n.xgm.xnaq.nsg13_lv_nmos[vds] - @n.xgm.xnaq.nsg13_lv_nmos[vdss]
let margin_xnbi_high_v = @n.xgm.xnbi.nsg13_lv_nmos[vds] - @n.xgm.xnbi.nsg13_lv_nmos[vdss]
let margin_xnbq_high_v = @n.xgm.xnbq.nsg13_lv_nmos[vds] - @n.xgm.xnbq.nsg13_lv_nmos[vdss]
let margin_xpai_low_v = @n.xgm.xpai.nsg13_lv_pmos[vds] - @n.xgm.xpai.nsg13_lv_pmos[vdss]
let margin_xpaq_low_v = @n.xgm.xpaq.nsg13_lv_pmos[vds] - @n.xgm.xpaq.nsg13_lv_pmos[vdss]
let margin_xpbi_high_v = @n.xgm.xpbi.nsg13_lv_pmos[vds] - @n.xgm.xpbi.nsg13_lv_pmos[vdss]
let margin_xpbq_high_v = @n.xgm.xpbq.nsg13_lv_pmos[vds] - @n.xgm.xpbq.nsg13_lv_pmos[vdss]
echo "margin_xnai_low_v = $&margin_xnai_low_v"
echo "margin_xnaq_low_v = $&margin_xnaq_low_v"
echo "margin_xnbi_high_v = $&margin_xnbi_high_v"
echo "margin_xnbq_high_v = $&margin_xnbq_high_v"
echo "margin_xpai_low_v = $&margin_xpai_low_v"
echo "margin_xpaq_low_v = $&margin_xpaq_low_v"
echo "margin_xpbi_high_v = $&margin_xpbi_high_v"
echo "margin_xpbq_high_v = $&margin_xpbq_high_v"
let worst = $margin_min
if margin_xnai_low_v lt worst
  let worst = margin_xnai_low_v
end
if margin_xnaq_low_v lt worst
  let worst = margin_xnaq_low_v
end
if margin_xnbi_high_v lt worst
  let worst = margin_xnbi_high_v
end
if margin_xnbq_high_v lt worst
  let worst = margin_xnbq_high_v
end
if margin_xpai_low_v lt worst
  let worst = margin_xpai_low_v
end
if margin_xpaq_low_v lt worst
  let worst = margin_xpaq_low_v
end
if margin_xpbi_high_v lt worst
  let worst = margin_xpbi_high_v
end
if margin_xpbq_high_v lt worst
  let worst = margin_xpbq_high_v
end
set margin_min = $&worst

alter vswp dc = -0.155
alter vswn dc = 0.155
op
let margin_xnai_high_v = @n.xgm.xnai.nsg13_lv_nmos[vds] - @n.xgm.xnai.nsg13_lv_nmos[vdss]
let margin_xnaq_high_v = @n.xgm.xnaq.nsg13_lv_nmos[vds] - @n.xgm.xnaq.nsg13_lv_nmos[vdss]
let margin_xnbi_low_v = @n.xgm.xnbi.nsg13_lv_nmos[vds] - @n.xgm.xnbi.nsg13_lv_nmos[vdss]
let margin_xnbq_low_v = @n.xgm.xnbq.nsg13_lv_nmos[vds] - @n.xgm.xnbq.nsg13_lv_nmos[vdss]
let margin_xpai_high_v = @n.xgm.xpai.nsg13_lv_pmos[vds] - @n.xgm.xpai.nsg13_lv_pmos[vdss]
let margin_xpaq_high_v = @n.xgm.xpaq.nsg13_lv_pmos[vds] - @n.xgm.xpaq.nsg13_lv_pmos[vdss]
let margin_xpbi_low_v = @n.xgm.xpbi.nsg13_lv_pmos[vds] - @n.xgm.xpbi.nsg13_lv_pmos[vdss]
let margin_xpbq_low_v = @n.xgm.xpbq.nsg13_lv_pmos[vds] - @n.xgm.xpbq.nsg13_lv_pmos[vdss]
echo "margin_xnai_high_v = $&margin_xnai_high_v"
echo "margin_xnaq_high_v = $&margin_xnaq_high_v"
echo "margin_xnbi_low_v = $&margin_xnbi_low_v"
echo "margin_xnbq_low_v = $&margin_xnbq_low_v"
echo "margin_xpai_high_v = $&margin_xpai_high_v"
echo "margin_xpaq_high_v = $&margin_xpaq_high_v"
echo "margin_xpbi_low_v = $&margin_xpbi_low_v"
echo "margin_xpbq_low_v = $&margin_xpbq_low_v"
let worst = $margin_min
if margin_xnai_high_v lt worst
  let worst = margin_xnai_high_v
end
if margin_xnaq_high_v lt worst
  let worst = margin_xnaq_high_v
end
if margin_xnbi_low_v lt worst
  let worst = margin_xnbi_low_v
end
if margin_xnbq_low_v lt worst
  let worst = margin_xnbq_low_v
end
if margin_xpai_high_v lt worst
  let worst = margin_xpai_high_v
end
if margin_xpaq_high_v lt worst
  let worst = margin_xpaq_high_v
end
if margin_xpbi_low_v lt worst
  let worst = margin_xpbi_low_v
end
if margin_xpbq_low_v lt worst
  let worst = margin_xpbq_low_v
end
set margin_min = $&worst

alter vswp dc = 0
alter vswn dc = 0
let margin_min_v = $margin_min
if margin_min_v ge 1
  echo "gm: no saturation margin formed"
  quit 1
end
echo "margin_min_v = $&margin_min_v"

* transconductance and match at the carrier
ac lin 1 2.4G 2.4G
let vg = v(rfp)-v(rfn)
let g_ms = 1e3*real(i(viop)/vg)
let g_iqp_ms = 1e3*real(i(viqp)/vg)
let g_ion_ms = -1e3*real(i(vion)/vg)
let g_iqn_ms = -1e3*real(i(viqn)/vg)
let g_avail_ms = 1e3*abs(i(viop))/0.5
echo "g_ms = $&g_ms"
echo "g_iqp_ms = $&g_iqp_ms"
echo "g_ion_ms = $&g_ion_ms"
echo "g_iqn_ms = $&g_iqn_ms"
echo "g_avail_ms = $&g_avail_ms"

* output resistance at 100 MHz and drain capacitance at the carrier, IOP against ION
* A differential drive keeps the common-mode loop out of both figures.
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @viop[acmag] = 1
alter @vion[acmag] = 1
alter @vion[acphase] = 180
ac lin 1 100e6 100e6
let rout_kohm = -1e-3/real(i(viop))
let rout_cu_ns = rout_kohm*1e3*0.75e-12*1e9
echo "rout_kohm = $&rout_kohm"
echo "rout_cu_ns = $&rout_cu_ns"
ac lin 1 2.4G 2.4G
let cp_ff = -1e15*imag(i(viop))/(2*pi*2.4e9)
echo "cp_ff = $&cp_ff"

* noise of the differential output current at the carrier, source and Gm shares
* A missing vector keeps its last value in ngspice, so each rppd's term is cleared before it is read,
* and the run fails unless all eight degeneration resistors make noise.
alter @viop[acmag] = 0
alter @vion[acmag] = 0
noise v(non) vsp lin 1 2.4G 2.4G 1
let total = onoise_spectrum^2
let source = onoise_rsp^2 + onoise_rsn^2
let degeneration = 0
let found = 0
let term = 0
let term = onoise_n.xgm.xrnai.nr1^2
let degeneration = degeneration + term
let found = found + (term gt 0)
let term = 0
let term = onoise_n.xgm.xrnaq.nr1^2
let degeneration = degeneration + term
let found = found + (term gt 0)
let term = 0
let term = onoise_n.xgm.xrnbi.nr1^2
let degeneration = degeneration + term
let found = found + (term gt 0)
let term = 0
let term = onoise_n.xgm.xrnbq.nr1^2
let degeneration = degeneration + term
let found = found + (term gt 0)
let term = 0
let term = onoise_n.xgm.xrpai.nr1^2
let degeneration = degeneration + term
let found = found + (term gt 0)
let term = 0
let term = onoise_n.xgm.xrpaq.nr1^2
let degeneration = degeneration + term
let found = found + (term gt 0)
let term = 0
let term = onoise_n.xgm.xrpbi.nr1^2
let degeneration = degeneration + term
let found = found + (term gt 0)
let term = 0
let term = onoise_n.xgm.xrpbq.nr1^2
let degeneration = degeneration + term
let found = found + (term gt 0)
let source_pct = 100*source/total
let degeneration_pct = 100*degeneration/total
let noise_out_pa = 1e12*sqrt(total)
if found lt 8
  echo "gm: only $&found of the eight degeneration resistors make noise"
  quit 1
end
echo "noise_out_pa_rthz = $&noise_out_pa"
echo "noise_source_pct = $&source_pct"
echo "noise_degeneration_pct = $&degeneration_pct"

* compression, carrier at -15 dBm against -40 dBm available
* The EMF amplitude is sqrt(8 R P), 0.159 V at -15 dBm into 100 ohm, half on each side.
option reltol=1e-4
alter @vsp[sin] = [ 0 4.472e-3 2.4e9 ]
alter @vsn[sin] = [ 0 -4.472e-3 2.4e9 ]
tran 2p 8n 6n
meas tran is_hi max i(viop) from=6n to=8n
meas tran is_lo min i(viop) from=6n to=8n
let small_pp = is_hi - is_lo
set small_pp = $&small_pp
alter @vsp[sin] = [ 0 79.53e-3 2.4e9 ]
alter @vsn[sin] = [ 0 -79.53e-3 2.4e9 ]
tran 2.08333p 8.08333n 6n
meas tran ib_hi max i(viop) from=6n to=8n
meas tran ib_lo min i(viop) from=6n to=8n
let big_pp = ib_hi - ib_lo
let small_pp = $small_pp
let g_compress_db = 20*log10(big_pp/(small_pp*10^(25/20)))
if (small_pp gt 0) and (big_pp gt small_pp)
  echo "g_compress_db = $&g_compress_db"
else
  echo "gm: no output swing in the compression runs"
  quit 1
end

* third harmonic at -15 dBm, from five whole periods of the differential output current
* The gate's own third harmonic is printed beside it, so the Gm's share can be told from the input's.
linearize i(viop) i(vion) v(rfp) v(rfn)
let last = length(time) - 2
let phase = 2*pi*2.4e9*(time[0,last] - time[0])
let iout = i(viop)[0,last] - i(vion)[0,last]
let vgate = v(rfp)[0,last] - v(rfn)[0,last]
let i1 = sqrt(mean(iout*cos(phase))^2 + mean(iout*sin(phase))^2)
let i3 = sqrt(mean(iout*cos(3*phase))^2 + mean(iout*sin(3*phase))^2)
let v1 = sqrt(mean(vgate*cos(phase))^2 + mean(vgate*sin(phase))^2)
let v3 = sqrt(mean(vgate*cos(3*phase))^2 + mean(vgate*sin(3*phase))^2)
let hd3_out_dbc = 20*log10(i3/i1)
let hd3_gate_dbc = 20*log10(v3/v1)
echo "hd3_out_dbc = $&hd3_out_dbc"
echo "hd3_gate_dbc = $&hd3_gate_dbc"

* match with the hold lifted, so each output rests on its unit
* The drain swing feeds back through the gate-drain capacitance and sets part of the input's real
* part, so the match is judged with the array's load and not with the ideal hold.
alter @vsp[sin] = [ 0 0 2.4e9 ]
alter @vsn[sin] = [ 0 0 2.4e9 ]
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = 0.5
alter rhiop = 1e9
alter rhion = 1e9
alter rhiqp = 1e9
alter rhiqn = 1e9
alter rliop = 1m
alter rlion = 1m
alter rliqp = 1m
alter rliqn = 1m
ac lin 1 2.4G 2.4G
let vg = v(rfp)-v(rfn)
let gain_gate_v_per_v = abs(vg)/0.5
let zin = v(srcp,srcn)/((v(emfp)-v(srcp))/50)
let s11_db = 20*log10(abs((zin-100)/(zin+100)))
let zin_re = real(zin)
let zin_im = imag(zin)
echo "gain_gate_v_per_v = $&gain_gate_v_per_v"
echo "zin_re_ohm = $&zin_re"
echo "zin_im_ohm = $&zin_im"
echo "s11_db = $&s11_db"

* match peak
ac lin 101 1.4G 3.4G
let vgs = abs(v(rfp)-v(rfn))
let vpk = vecmax(vgs)
let fpk = 0
let k = 0
while k lt length(vgs)
  if vgs[k] ge vpk
    let fpk = real(frequency[k])
  end
  let k = k + 1
end
let fpeak_ghz = fpk/1e9
echo "fpeak_ghz = $&fpeak_ghz"
.endc
.end
