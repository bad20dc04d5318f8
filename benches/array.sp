tomquad array: series switch resistance, carried and path node capacitance, and reset residue
.param settle=10n
.csparam settle=10n
.include lib/tomquad_match.sp

* one side alone for the series path: W and unit 0's SEL on
Vrin rin 0 dc 0.1
Vron ron 0 {vdd}
Vroff roff 0 0
Vrvref rvref 0 0.1
Xrside rin rvref ron ron roff roff roff roff roff roff roff roff roff roff rvref 0 tomquad_array_side

* unit and coupling capacitors alone
Vunit unit 0 dc 0 ac 1
Xunit unit 0 cap_cmim w=22.36u l=22.36u
Vcoupling coupling 0 dc 0 ac 1
Xcoupling coupling 0 cap_cmim w=51.6u l=51.6u

* whole array on the Gm, its bias and the bench's match, as in the chain
Vdd vdd 0 {vdd}
Ibias vdd ibias 100u
Xbias ibias vcma vbn vref vdd 0 tomquad_bias
Rsourcep srcp 0 50
Rsourcen srcn 0 50
Xmatch srcp srcn rfp rfn tomquad_match
Xgm rfp rfn iop ion iqp iqn vcma vbn cmfb cmfb vdd 0 tomquad_gm
Cwiop iop 0 50f
Cwion ion 0 50f
Cwiqp iqp 0 50f
Cwiqn iqn 0 50f

* The I and Q pairs get the same lines: P0 and P90 lead, P180 and P270 lag.
Xarray iop ion iqp iqn lead lead lag lag
+ 0 lead_1 lead_2 0 0 0 0 0
+ 0 lead_1 lead_2 0 0 0 0 0
+ 0 lag_1 lag_2 0 0 0 0 0
+ 0 lag_1 lag_2 0 0 0 0 0
+ eva evb eva evb clear clear
+ xip xin xqp xqn rstq vref 0 tomquad_array

* Every unit and the share nodes start at VREF. The leading path takes a sample into unit 1 and the
* lagging path one into its unit 1 in the next window, so the array input carries the first into the
* second. Each path node then meets unit 2, still at VREF, with its window closed, which gives the
* path node's share of the last sample. Bank A is then shared and cleared with EV still on.
Vrstq rstq 0 PWL(0 {vdd} 0.5n {vdd} 0.53n 0)
Vevb evb 0 PWL(0 {vdd} {settle} {vdd} {settle+30p} 0)
Veva eva 0 PWL(0 {vdd} {settle} {vdd} {settle+30p} 0 {settle+4.7n} 0 {settle+4.73n} {vdd}
+ {settle+7.2n} {vdd} {settle+7.23n} 0)
Vclear clear 0 PWL(0 {vdd} {settle+4.4n} {vdd} {settle+4.43n} 0 {settle+6.0n} 0 {settle+6.03n} {vdd})
Vlead1 lead_1 0 PWL(0 0 {settle+1.0n} 0 {settle+1.03n} {vdd} {settle+2.1n} {vdd} {settle+2.13n} 0)
Vlead lead 0 PWL(0 0 {settle+1.3n} 0 {settle+1.33n} {vdd} {settle+1.9n} {vdd} {settle+1.93n} 0)
Vlag1 lag_1 0 PWL(0 0 {settle+1.6n} 0 {settle+1.63n} {vdd} {settle+2.9n} {vdd} {settle+2.93n} 0)
Vlag lag 0 PWL(0 0 {settle+1.95n} 0 {settle+1.98n} {vdd} {settle+2.55n} {vdd} {settle+2.58n} 0)
Vlead2 lead_2 0 PWL(0 0 {settle+3.2n} 0 {settle+3.23n} {vdd} {settle+3.8n} {vdd} {settle+3.83n} 0)
Vlag2 lag_2 0 PWL(0 0 {settle+3.9n} 0 {settle+3.93n} {vdd} {settle+4.5n} {vdd} {settle+4.53n} 0)
Isampleip 0 iop PWL(0 0 {settle+1.5n} 0 {settle+1.51n} 2m {settle+1.55n} 2m {settle+1.56n} 0
+ {settle+2.15n} 0 {settle+2.16n} 0.6m {settle+2.2n} 0.6m {settle+2.21n} 0)
Isampleqp 0 iqp PWL(0 0 {settle+1.5n} 0 {settle+1.51n} 2m {settle+1.55n} 2m {settle+1.56n} 0
+ {settle+2.15n} 0 {settle+2.16n} 0.6m {settle+2.2n} 0.6m {settle+2.21n} 0)
Isamplein 0 ion PWL(0 0 {settle+1.5n} 0 {settle+1.51n} 0.6m {settle+1.55n} 0.6m {settle+1.56n} 0
+ {settle+2.15n} 0 {settle+2.16n} 2m {settle+2.2n} 2m {settle+2.21n} 0)
Isampleqn 0 iqn PWL(0 0 {settle+1.5n} 0 {settle+1.51n} 0.6m {settle+1.55n} 0.6m {settle+1.56n} 0
+ {settle+2.15n} 0 {settle+2.16n} 2m {settle+2.2n} 2m {settle+2.21n} 0)

* probe for the carried capacitance, off in the transient
Iprobe 0 iop dc 0 ac 1

.control
* A failed let or meas keeps the value of its last success, so each is cleared first and a figure
* that cannot form prints empty.
set num_threads=1

* series path at VREF and 0.15 V either side, from the conductance of W and SEL at zero drain-source
* voltage, both at the input's level
op
unlet vref_level
let vref_level = v(vref)
set vref_level = "$&vref_level"
echo "vref_v = $&vref_level"
unlet drain_op
let drain_op = v(iop)
echo "drain_op_v = $&drain_op"
unlet input
let input = $vref_level - 0.15
alter vrin dc = $&input
op
unlet window
let window = 1/@n.xrside.xmw.nsg13_lv_nmos[gds]
unlet select
let select = 1/@n.xrside.xu0.xmsel.nsg13_lv_nmos[gds]
unlet series
let series = window + select
echo "window_low_ohm = $&window"
echo "series_low_ohm = $&series"
unlet input
let input = $vref_level
alter vrin dc = $&input
op
unlet window
let window = 1/@n.xrside.xmw.nsg13_lv_nmos[gds]
unlet select
let select = 1/@n.xrside.xu0.xmsel.nsg13_lv_nmos[gds]
unlet series
let series = window + select
echo "window_mid_ohm = $&window"
echo "select_mid_ohm = $&select"
echo "series_mid_ohm = $&series"
unlet input
let input = $vref_level + 0.15
alter vrin dc = $&input
op
unlet window
let window = 1/@n.xrside.xmw.nsg13_lv_nmos[gds]
unlet select
let select = 1/@n.xrside.xu0.xmsel.nsg13_lv_nmos[gds]
unlet series
let series = window + select
echo "window_high_ohm = $&window"
echo "series_high_ohm = $&series"

* Carried capacitance C_A at 2.4 GHz with both windows closed: the array input's own admittance and
* the drain's behind C_c, solved from the node voltages for a unit current into the drain. The hold
* switches are on at the operating point, so the floating nodes have a level; their gates add about
* 1 fF.
ac lin 1 2.4g 2.4g
unlet omega
let omega = 2*pi*2.4g
unlet unit_y
let unit_y = -i(vunit)
unlet coupling_y
let coupling_y = -i(vcoupling)
unlet drain_v
let drain_v = v(iop)
unlet input_v
let input_v = v(xarray.aip)
unlet input_y
let input_y = coupling_y*(drain_v - input_v)/input_v
unlet drain_y
let drain_y = (1 - coupling_y*(drain_v - input_v))/drain_v
unlet carried_y
let carried_y = input_y + coupling_y*drain_y/(coupling_y + drain_y)
unlet unit_c
let unit_c = imag(unit_y)/omega
unlet coupling_c
let coupling_c = imag(coupling_y)/omega
unlet input_c
let input_c = imag(input_y)/omega
unlet drain_c
let drain_c = imag(drain_y)/omega
unlet carried_c
let carried_c = imag(carried_y)/omega
unlet drain_r
let drain_r = 1/real(drain_y)
unlet figure
let figure = real(unit_c)*1e12
echo "unit_pf = $&figure"
unlet figure
let figure = real(coupling_c)*1e12
echo "coupling_pf = $&figure"
unlet figure
let figure = real(input_c)*1e12
echo "input_own_pf = $&figure"
unlet figure
let figure = real(drain_c)*1e12
echo "drain_pf = $&figure"
unlet figure
let figure = real(drain_r)
echo "drain_ohm = $&figure"
unlet figure
let figure = real(carried_c)*1e12
echo "carried_pf = $&figure"
unlet unit_pf
let unit_pf = real(unit_c)*1e12
set unit_pf = "$&unit_pf"

* samples, path node shares and the clear
unlet stop
let stop = settle + 8n
tran 5p $&stop
unlet t0
let t0 = settle
unlet at
let at = t0 - 0.1n
unlet drain_level
meas tran drain_level find v(iop) at=$&at
unlet input_level
meas tran input_level find v(xarray.aip) at=$&at
echo "drain_v = $&drain_level"
echo "input_v = $&input_level"

* path node capacitance from the differential part of the share between the path node and unit 2,
* which cancels the select's own charge
foreach path 0 180 90 270
  if ($path eq 0) | ($path eq 90)
    unlet before
    let before = t0 + 2.3n
    unlet after
    let after = t0 + 3.7n
  else
    unlet before
    let before = t0 + 3.1n
    unlet after
    let after = t0 + 4.4n
  end
  unlet node_p_before
  meas tran node_p_before find v(xarray.xp{$path}p.path) at=$&before
  unlet node_n_before
  meas tran node_n_before find v(xarray.xp{$path}n.path) at=$&before
  unlet node_p_after
  meas tran node_p_after find v(xarray.xp{$path}p.path) at=$&after
  unlet node_n_after
  meas tran node_n_after find v(xarray.xp{$path}n.path) at=$&after
  unlet sample
  let sample = node_p_before - node_n_before
  unlet kept
  let kept = (node_p_after - node_n_after)/sample
  unlet node_pf
  let node_pf = $unit_pf*kept/(1 - kept)
  unlet figure
  let figure = sample*1000
  echo "path_sample_{$path}_mv = $&figure"
  echo "path_carry_{$path} = $&kept"
  echo "path_node_{$path}_pf = $&node_pf"
end

* Reset residue: the leading path's sampled unit against the shared sample, differential and common
* mode, at the end of the clear with EV still on. The offset is the unit's level against VREF after
* EV has opened.
unlet shared
let shared = t0 + 5.9n
unlet cleared
let cleared = t0 + 7.15n
unlet released
let released = t0 + 7.6n
unlet p_shared
meas tran p_shared find v(xip) at=$&shared
unlet n_shared
meas tran n_shared find v(xin) at=$&shared
unlet ref_shared
meas tran ref_shared find v(vref) at=$&shared
unlet p_cleared
meas tran p_cleared find v(xarray.xp0p.xu1.top) at=$&cleared
unlet n_cleared
meas tran n_cleared find v(xarray.xp0n.xu1.top) at=$&cleared
unlet ref_cleared
meas tran ref_cleared find v(vref) at=$&cleared
unlet p_released
meas tran p_released find v(xarray.xp0p.xu1.top) at=$&released
unlet n_released
meas tran n_released find v(xarray.xp0n.xu1.top) at=$&released
unlet ref_released
meas tran ref_released find v(vref) at=$&released
unlet dm_shared
let dm_shared = p_shared - n_shared
unlet cm_shared
let cm_shared = (p_shared + n_shared)/2 - ref_shared
unlet figure
let figure = dm_shared*1000
echo "share_differential_i_mv = $&figure"
unlet figure
let figure = cm_shared*1000
echo "share_common_i_mv = $&figure"
unlet figure
let figure = 100*(p_cleared - n_cleared)/dm_shared
echo "residue_differential_i_pct = $&figure"
unlet figure
let figure = 100*((p_cleared + n_cleared)/2 - ref_cleared)/cm_shared
echo "residue_common_i_pct = $&figure"
unlet figure
let figure = ((p_released + n_released)/2 - ref_released)*1000
echo "reset_offset_i_mv = $&figure"
unlet p_shared
meas tran p_shared find v(xqp) at=$&shared
unlet n_shared
meas tran n_shared find v(xqn) at=$&shared
unlet ref_shared
meas tran ref_shared find v(vref) at=$&shared
unlet p_cleared
meas tran p_cleared find v(xarray.xp90p.xu1.top) at=$&cleared
unlet n_cleared
meas tran n_cleared find v(xarray.xp90n.xu1.top) at=$&cleared
unlet ref_cleared
meas tran ref_cleared find v(vref) at=$&cleared
unlet p_released
meas tran p_released find v(xarray.xp90p.xu1.top) at=$&released
unlet n_released
meas tran n_released find v(xarray.xp90n.xu1.top) at=$&released
unlet ref_released
meas tran ref_released find v(vref) at=$&released
unlet dm_shared
let dm_shared = p_shared - n_shared
unlet cm_shared
let cm_shared = (p_shared + n_shared)/2 - ref_shared
unlet figure
let figure = dm_shared*1000
echo "share_differential_q_mv = $&figure"
unlet figure
let figure = cm_shared*1000
echo "share_common_q_mv = $&figure"
unlet figure
let figure = 100*(p_cleared - n_cleared)/dm_shared
echo "residue_differential_q_pct = $&figure"
unlet figure
let figure = 100*((p_cleared + n_cleared)/2 - ref_cleared)/cm_shared
echo "residue_common_q_pct = $&figure"
unlet figure
let figure = ((p_released + n_released)/2 - ref_released)*1000
echo "reset_offset_q_mv = $&figure"
.endc
.end
