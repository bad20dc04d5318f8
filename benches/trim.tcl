# Duty trim: the code that the calibration would fuse, and the chain's crosstalk with and without it

set root [file normalize [pwd]]
source [file join $root benches lib measure.tcl]

proc fail {message} {
    puts stderr "trim: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set workDir $::env(SIGNOFF_DIR)
foreach path [list $header $netlist] {
    if {![file readable $path]} {
        fail "$path is missing or unreadable"
    }
}

# Tester conditions

# The code is fused once at 1.2 V and 27 C, so the search keeps the corner's models and mismatch
# draw and replaces only the temperature and the supply.
set testerVdd 1.2
set testerTemp 27
set searchDir [file join $workDir search]
file mkdir $searchDir
set channel [open $header r]
set headerLines [split [read $channel] \n]
close $channel
set replaced 0
set searchHeader {}
foreach line $headerLines {
    if {[regexp -nocase {^\s*\.temp\s} $line]} {
        lappend searchHeader ".temp $testerTemp"
        incr replaced
    } elseif {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
        lappend searchHeader ".param vdd=$testerVdd"
        incr replaced
    } else {
        lappend searchHeader $line
    }
}
if {$replaced != 2} {
    fail "$header does not hold exactly one .temp and one .param vdd line"
}
set searchHeaderPath [file join $searchDir header.spice]
set channel [open $searchHeaderPath w]
puts $channel [join $searchHeader \n]
close $channel

# Search deck

# The monitor's averages start at the DC values of its dividers (0.75, 0.5 and 0.495 of the
# clock's average), and the decision is read over the last 5 ns of 50.
proc searchDeck {code duty} {
    global searchHeaderPath netlist
    set bits {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend bits [expr {($code >> $bit) & 1}]
    }
    lassign $bits b4 b3 b2 b1 b0
    return [string map [list @HEADER@ $searchHeaderPath @NETLIST@ $netlist @CODE@ $code \
        @DUTY@ $duty @B4@ $b4 @B3@ $b3 @B2@ $b2 @B1@ $b1 @B0@ $b0] {* duty trim search, code @CODE@
.include @HEADER@
.include @NETLIST@
.param duty=@DUTY@

Vsupply vdd 0 {vdd}
Vclock clock_source 0 PULSE(0 {vdd} 0.1n 30p 30p 282.5p 625p)
Rclock clock_source ckin 50
Vreset rstb 0 PWL(0 0 1n 0 1.03n {vdd})
Vduty4 duty4 0 {@B4@*vdd}
Vduty3 duty3 0 {@B3@*vdd}
Vduty2 duty2 0 {@B2@*vdd}
Vduty1 duty1 0 {@B1@*vdd}
Vduty0 duty0 0 {@B0@*vdd}

Xphasegen ckin rstb duty4 duty3 duty2 duty1 duty0 p0 p90 p180 p270 ck ckb rstq vdd 0 tomquad_phasegen
Xmonitor ck ckb mon_hi mon_lo vdd 0 tomquad_monitor
Cp0 p0 0 0.2p
* estimated wire load
Cp90 p90 0 0.2p
* estimated wire load
Cp180 p180 0 0.2p
* estimated wire load
Cp270 p270 0 0.2p
* estimated wire load

.ic v(xmonitor.a1k)={0.75*duty*vdd} v(xmonitor.a2k)={0.5*duty*vdd} v(xmonitor.a3k)={0.495*duty*vdd}
+ v(xmonitor.a1b)={0.75*(1-duty)*vdd} v(xmonitor.a2b)={0.5*(1-duty)*vdd} v(xmonitor.a3b)={0.495*(1-duty)*vdd}

.options method=gear reltol=1e-4
.tran 5p 50n 0 10p

.control
set num_threads=1
save v(mon_hi) v(mon_lo) v(ck) v(vdd)
run
let supply = v(vdd)[0]
meas tran hi avg v(mon_hi) from=45n to=50n
meas tran lo avg v(mon_lo) from=45n to=50n
meas tran ck_avg avg v(ck) from=40n to=50n
let hi_level = hi/supply
let lo_level = lo/supply
let ck_duty = ck_avg/supply
echo "search: hi_level $&hi_level"
echo "search: lo_level $&lo_level"
echo "search: ck_duty $&ck_duty"
.endc
.end
}]
}

# One search run, cached by code

set runs 0
array set hiState {}
array set loState {}
array set measuredDuty {}

proc level {log name} {
    if {![regexp -line "^search: $name (\\S+)\\s*$" $log -> value] || ![string is double -strict $value]} {
        fail "search log has no $name"
    }
    return $value
}

proc dutyGuess {code} {
    global measuredDuty
    set known [lsort -integer [array names measuredDuty]]
    if {![llength $known]} {
        return [expr {0.5 + ($code - 16) * 0.0025}]
    }
    set byDistance [lsort -integer -index 0 [lmap other $known {list [expr {abs($other - $code)}] $other}]]
    set nearest [lindex $byDistance 0 1]
    set slope 0.0025
    if {[llength $byDistance] > 1} {
        set second [lindex $byDistance 1 1]
        set slope [expr {($measuredDuty($nearest) - $measuredDuty($second)) / double($nearest - $second)}]
    }
    return [expr {$measuredDuty($nearest) + ($code - $nearest) * $slope}]
}

proc simulate {code duty pass} {
    global runs searchDir
    set deck [file join $searchDir code$code.$pass.sp]
    set logPath [file join $searchDir code$code.$pass.log]
    set channel [open $deck w]
    puts $channel [searchDeck $code $duty]
    close $channel
    incr runs
    if {[catch {exec ngspice -b $deck > $logPath 2>@1} message]} {
        fail "search run at code $code failed ($message), see $logPath"
    }
    set channel [open $logPath r]
    set log [read $channel]
    close $channel
    return [list [level $log hi_level] [level $log lo_level] [level $log ck_duty]]
}

# The comparator's input pairs load the averages with about 1 pF, so they settle over tens of
# nanoseconds. A run whose start was more than 0.05 % of duty off is repeated from the duty
# that it measured on CK.
proc evaluate {code} {
    global hiState loState measuredDuty
    if {[info exists hiState($code)]} {
        return
    }
    set guess [dutyGuess $code]
    lassign [simulate $code $guess 1] hi lo duty
    if {abs($duty - $guess) > 0.0005} {
        lassign [simulate $code $duty 2] hi lo duty
    }
    set measuredDuty($code) $duty
    foreach {name value} [list MON_HI $hi MON_LO $lo] {
        if {$value > 0.2 && $value < 0.8} {
            puts stderr "trim: $name at code $code sits at [format %.2f $value] of the supply, taken as [expr {$value > 0.5 ? "high" : "low"}]"
        }
    }
    set hiState($code) [expr {$hi > 0.5}]
    set loState($code) [expr {$lo > 0.5}]
}

# Step 1: bisection for the first code with MON_LO low

set below -1
set above 32
while {$above - $below > 1} {
    set middle [expr {($above + $below) / 2}]
    evaluate $middle
    if {$loState($middle)} {
        set below $middle
    } else {
        set above $middle
    }
}
if {$above == 32} {
    fail "MON_LO is high at every code, so the duty stays below the dead zone ($runs runs)"
}
set code $above
evaluate $code
if {$hiState($code)} {
    fail "code $code is the first with MON_LO low but has MON_HI high, so no code lies inside the dead zone ($runs runs)"
}
if {$code > 0} {
    evaluate [expr {$code - 1}]
    if {!$loState([expr {$code - 1}]) && !$hiState([expr {$code - 1}])} {
        fail "code [expr {$code - 1}] below the found code $code also has both outputs low, so the monitor is not monotonic in code"
    }
}
puts "code = $code"
puts "search_runs = $runs"
puts "search_duty_pct = [format %.4f [expr {100.0 * $measuredDuty($code)}]]"

# Step 2: the chain at the found code and at code 16, two runs at once

set templatePath [file join $root benches lib chain_fc.sp]
set schedulePath [file join $root benches stim trim.sched]
if {![file readable $templatePath]} {
    fail "$templatePath is missing"
}
set channel [open $templatePath r]
set template [read $channel]
close $channel
if {[string first @ROOT@ $template] < 0 || [string first @CODE@ $template] < 0} {
    fail "$templatePath lacks the @ROOT@ or @CODE@ token"
}

set chainCodes [lsort -integer -unique [list $code 16]]
set pipes {}
foreach chainCode $chainCodes {
    set folder [file join $workDir chain_code$chainCode]
    file mkdir $folder
    file delete -force [file join $folder wave.txt]
    set channel [open [file join $folder run.sp] w]
    puts $channel "* tomquad chain at duty code $chainCode, $::env(SIGNOFF_CORNER)"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts -nonewline $channel [string map [list @ROOT@ $root @CODE@ $chainCode] $template]
    close $channel
    set pipe [open "|sh -c {cd '$folder' && exec ngspice -b run.sp > run.log 2>&1}" r]
    lappend pipes $chainCode $pipe $folder
}
set failed {}
foreach {chainCode pipe folder} $pipes {
    read $pipe
    if {[catch {close $pipe} message]} {
        lappend failed "code $chainCode ($message, see $folder/run.log)"
    }
}
if {[llength $failed]} {
    fail "chain run failed: [join $failed {, }]"
}

# Step 3: crosstalk from the phase-reversed carrier segments

foreach {chainCode pipe folder} $pipes {
    set wave [file join $folder wave.txt]
    if {[catch {
        set values [measure::segment_values $wave $schedulePath]
        foreach label {fc_0 fc_180 fc_90 fc_270} {
            if {![dict exists $values $label]} {
                error "schedule has no segment $label"
            }
        }
        set r0 [measure::reversal [dict get $values fc_0] [dict get $values fc_180]]
        set r90 [measure::reversal [dict get $values fc_90] [dict get $values fc_270]]
        set xtalk [measure::db [measure::xtalk $r0 $r90]]
    } message]} {
        fail "code $chainCode: $message"
    }
    set xtalkAt($chainCode) $xtalk
}
puts "xtalk_db = [format %.2f $xtalkAt($code)]"
puts "xtalk_untrimmed_db = [format %.2f $xtalkAt(16)]"
