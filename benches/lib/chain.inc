* tomquad chain bench fixture: supplies, bench clock, reset, duty code, RF source, match and loads
* The deck sets .param code and includes the stimulus, which defines emfp and emfn.

* The chip comes first, so that its mismatch draws do not depend on the fixture.
Xdut rfp rfn ckin rstb ibias duty4 duty3 duty2 duty1 duty0 oip oin oqp oqn strb mon_hi mon_lo
+ vddck vddmon vddbias vddgm vddseq vddbuf 0 tomquad_top

* supplies and bias current, one 1.2 V source with a current sense for each block's pin
Vsupply vdd 0 {vdd}
Vsenseck vdd vddck 0
Vsensemon vdd vddmon 0
Vsensebias vdd vddbias 0
Vsensegm vdd vddgm 0
Vsenseseq vdd vddseq 0
Vsensebuf vdd vddbuf 0
Ibias vdd ibias 100u

* bench clock, 1.6 GHz through 50 ohm with 30 ps edges, first rising edge at t = 0
Vclock clock_source 0 PULSE(0 {vdd} 0 30p 30p 282.5p 625p)
Rclock clock_source ckin 50

* reset released between retiming edges, about 0.18 ns from the nearest CK edge at ss_cold
Vreset reset_source 0 PWL(0 0 2.195n 0 2.225n {vdd})
Rreset reset_source rstb 1k

* duty code, static from code, stepping to code_after at code_switch
.func bit4(c) {floor(c/16)}
.func bit3(c) {floor(c/8)-2*floor(c/16)}
.func bit2(c) {floor(c/4)-2*floor(c/8)}
.func bit1(c) {floor(c/2)-2*floor(c/4)}
.func bit0(c) {c-2*floor(c/2)}
Vduty4 duty4 0 PWL(0 {vdd*bit4(code)} {code_switch} {vdd*bit4(code)} {code_switch+30p} {vdd*bit4(code_after)})
Vduty3 duty3 0 PWL(0 {vdd*bit3(code)} {code_switch} {vdd*bit3(code)} {code_switch+30p} {vdd*bit3(code_after)})
Vduty2 duty2 0 PWL(0 {vdd*bit2(code)} {code_switch} {vdd*bit2(code)} {code_switch+30p} {vdd*bit2(code_after)})
Vduty1 duty1 0 PWL(0 {vdd*bit1(code)} {code_switch} {vdd*bit1(code)} {code_switch+30p} {vdd*bit1(code_after)})
Vduty0 duty0 0 PWL(0 {vdd*bit0(code)} {code_switch} {vdd*bit0(code)} {code_switch+30p} {vdd*bit0(code_after)})

* 100 ohm differential source and L-match
Rsourcep emfp srcp 50
Rsourcen emfn srcn 50
Xmatch srcp srcn rfp rfn tomquad_match


* next stage: 2 pF sampling capacitors, strobe and monitor inputs
XCloadip oip 0 cap_cmim w=36.5u l=36.5u
XCloadin oin 0 cap_cmim w=36.5u l=36.5u
XCloadqp oqp 0 cap_cmim w=36.5u l=36.5u
XCloadqn oqn 0 cap_cmim w=36.5u l=36.5u
XCloadstrb strb 0 cap_cmim w=8.2u l=8.2u
XCloadhi mon_hi 0 cap_cmim w=5.8u l=5.8u
XCloadlo mon_lo 0 cap_cmim w=5.8u l=5.8u
