tomquad chain timing at the carrier, code 16
.param code=16
.include ../cells/tomquad_top.sp
.include lib/tomquad_match.sp
.include lib/chain.inc
.include stim/trim.inc

.save v(xdut.vshift) v(xdut.xip) v(strb) v(oip) v(oin) v(oqp) v(oqn) v(xdut.p0) v(xdut.p90) v(xdut.xip) v(xdut.xin) v(xdut.xqp) v(xdut.xqn) v(xdut.iop) v(xdut.ion) v(xdut.vcma) i(vsupply)
.tran 10p 40n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let strb = v(strb)
let iout = v(oip)-v(oin)
let qout = v(oqp)-v(oqn)
let xi = v(xdut.xip)-v(xdut.xin)
let xq = v(xdut.xqp)-v(xdut.xqn)
let p0 = v(xdut.p0)
let p90 = v(xdut.p90)
let iop = v(xdut.iop)
let ion = v(xdut.ion)
let vcma = v(xdut.vcma)
let vshift = v(xdut.vshift)
let xip = v(xdut.xip)
wrdata wave.txt strb iout qout xi xq p0 p90 iop ion vcma vshift xip

* first phase edges after reset and the strobe
meas tran first_p0_rise when v(xdut.p0)=0.6 rise=1
meas tran first_p90_rise when v(xdut.p90)=0.6 rise=1
meas tran first_strobe_rise when v(strb)=0.6 rise=1
meas tran supply_current avg i(vsupply) from=20n to=40n
.endc
.end
