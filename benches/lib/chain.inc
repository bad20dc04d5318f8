* tomquad chain bench fixture: supplies, bench clock, reset, duty code, RF source, match and loads
* The deck sets .param code and includes the stimulus, which defines emfp and emfn.

* supplies and bias current
Vsupply vdd 0 {vdd}
Ibias vdd ibias 100u

* bench clock, 1.6 GHz through 50 ohm with 30 ps edges, first rising edge at t = 0
Vclock clock_source 0 PULSE(0 {vdd} 0 30p 30p 282.5p 625p)
Rclock clock_source ckin 50

* reset released between retiming edges, 0.2 ns or more from a CK rising edge at every corner
Vreset reset_source 0 PWL(0 0 2.17n 0 2.2n {vdd})
Rreset reset_source rstb 1k

* duty code, static
Vduty4 duty4 0 {vdd*(floor(code/16))}
Vduty3 duty3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vduty2 duty2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vduty1 duty1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vduty0 duty0 0 {vdd*(code-2*floor(code/2))}

* 100 ohm differential source and L-match
Rsourcep emfp srcp 50
Rsourcen emfn srcn 50
Xmatch srcp srcn rfp rfn tomquad_match

Xdut rfp rfn ckin rstb ibias duty4 duty3 duty2 duty1 duty0 oip oin oqp oqn strb mon_hi mon_lo vdd 0 tomquad_top

* next stage: 2 pF sampling capacitors, strobe and monitor inputs
XCloadip oip 0 cap_cmim w=36.5u l=36.5u
XCloadin oin 0 cap_cmim w=36.5u l=36.5u
XCloadqp oqp 0 cap_cmim w=36.5u l=36.5u
XCloadqn oqn 0 cap_cmim w=36.5u l=36.5u
XCloadstrb strb 0 cap_cmim w=8.2u l=8.2u
XCloadhi mon_hi 0 cap_cmim w=5.8u l=5.8u
XCloadlo mon_lo 0 cap_cmim w=5.8u l=5.8u
