tomquad gm block bench
.include benches/lib/tomquad_match.sp

* supply and bias
VDD vdd 0 {vdd}
IBIAS 0 ibias dc 100u
XBIAS ibias vcma vshift vbn vdd 0 tomquad_bias
XGM rfp rfn iop ion iqp iqn vcma vbn cmo cmo vdd 0 tomquad_gm

* 100 ohm differential source, one volt of EMF, 0.5 V available
VSP sp 0 dc 0 ac 0.5
VSN sn 0 dc 0 ac 0.5 180
RSP sp srcp 50
RSN sn srcn 50
XMATCH srcp srcn rfp rfn tomquad_match

* outputs held at VCMA
EHOLD hold 0 vcma 0 1
VIOP iop hold dc 0 ac 0
VION ion hold dc 0 ac 0
VIQP iqp hold dc 0 ac 0
VIQN iqn hold dc 0 ac 0

.control
set num_threads=1
set wr_singlescale

* operating point
op
let idd = -i(vdd)
let iout = i(viop)+i(vion)+i(viqp)+i(viqn)
let itail = @n.xgm.xtna.nsg13_lv_nmos[ids] + @n.xgm.xtnb.nsg13_lv_nmos[ids]
let idd_ma = idd*1e3
let imbalance_pct = 100*iout/itail
let vtail_n = v(xgm.sna)
let vtail_p = v(vdd)-v(xgm.spa)
let v_vcma = v(vcma)
let v_vshift = v(vshift)
let v_vbn = v(vbn)
let v_cmo = v(cmo)
let v_drain = v(iop)
let opok = (idd_ma gt 1) and (idd_ma lt 10)
if opok
  echo "idd_ma = $&idd_ma"
  echo "imbalance_pct = $&imbalance_pct"
  echo "vtail_n_v = $&vtail_n"
  echo "vtail_p_v = $&vtail_p"
  echo "vdrain_v = $&v_drain"
  echo "vcma_v = $&v_vcma"
  echo "vshift_v = $&v_vshift"
  echo "vbn_v = $&v_vbn"
  echo "cmo_v = $&v_cmo"
else
  echo "gm: operating point out of range, idd = $&idd_ma mA"
  quit 1
end

* transconductance at the carrier
ac lin 1 2.4G 2.4G
let vg = v(rfp)-v(rfn)
let g_ms = 1e3*real(i(viop)/vg)
let g_iqp_ms = 1e3*real(i(viqp)/vg)
let g_ion_ms = -1e3*real(i(vion)/vg)
let g_iqn_ms = -1e3*real(i(viqn)/vg)
let g_avail_ms = 1e3*abs(i(viop))/0.5
let gain_gate_v_per_v = abs(vg)/0.5
let zin = v(srcp,srcn)/((v(sp)-v(srcp))/50)
let s11_db = 20*log10(abs((zin-100)/(zin+100)))
echo "g_ms = $&g_ms"
echo "g_iqp_ms = $&g_iqp_ms"
echo "g_ion_ms = $&g_ion_ms"
echo "g_iqn_ms = $&g_iqn_ms"
echo "g_avail_ms = $&g_avail_ms"
echo "gain_gate_v_per_v = $&gain_gate_v_per_v"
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

* output resistance of IOP at 100 MHz
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @viop[acmag] = 1
ac lin 1 100e6 100e6
let rout_kohm = -1e-3/real(i(viop))
let rout_cu_ns = rout_kohm*1e3*0.75e-12*1e9
echo "rout_kohm = $&rout_kohm"
echo "rout_cu_ns = $&rout_cu_ns"
.endc
.end
