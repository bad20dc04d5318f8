loop margin test deck, loop gain written from poles, zeros and resonances
* The test fills in @LOOP@ (an expression in s) and @MARGIN@ (the script under test).
R1 a 0 1k
V1 a 0 dc 0 ac 1
.control
ac dec 200 1e3 100e9
let s = j(2*pi*frequency)
let t = @LOOP@
.include @MARGIN@
.endc
.end
