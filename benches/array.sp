tomquad array: series switch resistance, carried capacitance on the array input and reset residue
.param settle=25n
.csparam settle=25n

* one bank alone for the series path: BANK, unit 0, SEL and PHASE on
Vrin rin 0 dc 0.1
Vron ron 0 {vdd}
Vroff roff 0 0
Vrbank rbank 0 {vdd}
Vrvref rvref 0 0.1
Xrbank rin rshare ron ron roff roff roff rbank roff roff roff rvref 0 tomquad_array_bank

* unit and coupling capacitors alone, charged by a ramp
Vunit unit 0 PWL(0 0 1n 1)
Xunit unit 0 cap_cmim w=22.36u l=22.36u
Vcoupling coupling 0 PWL(0 0 1n 1)
Xcoupling coupling 0 cap_cmim w=51.6u l=51.6u

* whole array on the Gm and its bias, the I lines driven by the bench
Vdd vdd 0 {vdd}
Ibias vdd ibias 100u
Xbias ibias vcma vbn vref vdd 0 tomquad_bias
Xgm rfp rfn iop ion iqp iqn vcma vbn cmfb cmfb vdd 0 tomquad_gm
Cwiop iop 0 50f
Cwion ion 0 50f
Cwiqp iqp 0 50f
Cwiqn iqn 0 50f
Xarray iop ion iqp iqn p0 0 p180 0
+ sel0_0 sel0_1 sel0_2 sel0_3 sel0_4 sel0_5 sel0_6 sel0_7
+ 0 0 0 0 0 0 0 0
+ sel180_0 sel180_1 sel180_2 sel180_3 sel180_4 sel180_5 sel180_6 sel180_7
+ 0 0 0 0 0 0 0 0
+ banka bankb 0 0 banka bankb 0 0
+ evia start 0 0 rstia start 0 0
+ xip xin xqp xqn start vref 0 tomquad_array

* Every I bank is reset up to 0.8 ns with both banks on the input and their plates parked. Bank B
* leaves at 0.9 ns, and unit 1 of each bank A stays selected with the windows open. The drains then
* take about 25 ns to return to their level through the Gm's output resistance and CMFB. After that,
* a 50 fC step into the drain gives C_p, the P0 window takes a sample, and bank A is shared and
* reset.
Vstart start 0 PWL(0 {vdd} 0.8n {vdd} 0.83n 0)
Vsel0_1 sel0_1 0 {vdd}
Vsel180_1 sel180_1 0 {vdd}
Vsel0_0 sel0_0 0 0
Vsel0_2 sel0_2 0 0
Vsel0_3 sel0_3 0 0
Vsel0_4 sel0_4 0 0
Vsel0_5 sel0_5 0 0
Vsel0_6 sel0_6 0 0
Vsel0_7 sel0_7 0 0
Vsel180_0 sel180_0 0 0
Vsel180_2 sel180_2 0 0
Vsel180_3 sel180_3 0 0
Vsel180_4 sel180_4 0 0
Vsel180_5 sel180_5 0 0
Vsel180_6 sel180_6 0 0
Vsel180_7 sel180_7 0 0
Vp0 p0 0 PWL(0 0 {settle+1.3n} 0 {settle+1.33n} {vdd} {settle+1.9n} {vdd} {settle+1.93n} 0)
Vp180 p180 0 0
Vbanka banka 0 PWL(0 {vdd} {settle+2.6n} {vdd} {settle+2.63n} 0)
Vbankb bankb 0 PWL(0 {vdd} 0.9n {vdd} 0.93n 0 {settle+2.7n} 0 {settle+2.73n} {vdd})
Vevia evia 0 PWL(0 {vdd} 0.8n {vdd} 0.83n 0 {settle+2.9n} 0 {settle+2.93n} {vdd})
Vrstia rstia 0 PWL(0 {vdd} 0.8n {vdd} 0.83n 0 {settle+4.3n} 0 {settle+4.4n} {vdd} {settle+5.45n} {vdd} {settle+5.55n} 0)
Istep 0 iop PULSE(0 1m {settle+1.2n} 10p 10p 40p 1)
Isamplep 0 iop PULSE(0 2m {settle+1.5n} 10p 10p 40p 1)
Isamplen 0 ion PULSE(0 0.6m {settle+1.5n} 10p 10p 40p 1)

.control
set num_threads=1

* series path at VREF and 0.15 V either side: the channel resistances of BANK at that level and of SEL
* and PHASE at VSS, from their conductance at zero drain-source voltage. The unit's own 55 mohm is left
* out.
op
let vref_level = v(vref)
echo "vref_v = $&vref_level"
let drain_op = v(iop)
set drain_op = "$&drain_op"
let level = vref_level - 0.15
set low = "$&level"
let level = vref_level
set mid = "$&level"
let level = vref_level + 0.15
set high = "$&level"
let select = 1/@n.xrbank.xu0.xmsel.nsg13_lv_nmos[gds]
let phase = 1/@n.xrbank.xmphase.nsg13_lv_nmos[gds]
echo "select_ohm = $&select"
echo "phase_ohm = $&phase"
set select = "$&select"
set phase = "$&phase"

alter vrin dc = $low
op
let bank_low = 1/@n.xrbank.xmbank.nsg13_lv_nmos[gds]
let series_low = bank_low + $select + $phase
echo "bank_low_ohm = $&bank_low"
echo "series_low_ohm = $&series_low"

alter vrin dc = $mid
op
let bank_mid = 1/@n.xrbank.xmbank.nsg13_lv_nmos[gds]
let series_mid = bank_mid + $select + $phase
echo "bank_mid_ohm = $&bank_mid"
echo "series_mid_ohm = $&series_mid"

alter vrin dc = $high
op
let bank_high = 1/@n.xrbank.xmbank.nsg13_lv_nmos[gds]
let series_high = bank_high + $select + $phase
echo "bank_high_ohm = $&bank_high"
echo "series_high_ohm = $&series_high"

* carried capacitance, total and the part behind C_c, and the reset residue while RST is still on
tran 5p 31.1n
let step_start = settle + 1.19n
let step_end = settle + 1.28n
let shared = settle + 4.25n
let reset_end = settle + 5.44n
let released = settle + 6.0n
meas tran unit_current avg i(vunit) from=0.2n to=0.8n
let unit = -unit_current*1e-9
let unit_pf = unit*1e12
echo "unit_pf = $&unit_pf"
meas tran coupling_current avg i(vcoupling) from=0.2n to=0.8n
let coupling = -coupling_current*1e-9
meas tran input_before find v(xarray.aip) at=step_start
meas tran input_after find v(xarray.aip) at=step_end
meas tran drain_before find v(iop) at=step_start
meas tran drain_after find v(iop) at=step_end
let input_step = input_after - input_before
let coupling_step = (drain_after - drain_before) - input_step
if input_step gt 1m
  let cp = 50f/input_step*1e12
  let cp_array = coupling*coupling_step/input_step*1e12
  echo "cp_pf = $&cp"
  echo "cp_array_side_pf = $&cp_array"
else
  echo "cp_pf = none, the charge step did not reach the array input"
end
meas tran drain_level find v(iop) at=step_start
let drain_shift = (drain_level - $drain_op)*1000
echo "drain_v = $&drain_level"
echo "drain_shift_mv = $&drain_shift"

meas tran ip_before find v(xip) at=shared
meas tran in_before find v(xin) at=shared
meas tran ref_before find v(vref) at=shared
meas tran ip_after find v(xip) at=reset_end
meas tran in_after find v(xin) at=reset_end
meas tran ref_after find v(vref) at=reset_end
meas tran ip_released find v(xip) at=released
meas tran in_released find v(xin) at=released
let dm_before = ip_before - in_before
let cm_before = (ip_before + in_before)/2 - ref_before
let dm_after = ip_after - in_after
let cm_after = (ip_after + in_after)/2 - ref_after
let dm_sample = dm_before*1000
let cm_sample = cm_before*1000
let residue_dm = 100*dm_after/dm_before
let residue_cm = 100*cm_after/cm_before
let offset = ((ip_released + in_released)/2 - ref_after)*1000
echo "share_differential_mv = $&dm_sample"
echo "share_common_mv = $&cm_sample"
echo "residue_differential_pct = $&residue_dm"
echo "residue_common_pct = $&residue_cm"
echo "reset_offset_mv = $&offset"
.endc
.end
