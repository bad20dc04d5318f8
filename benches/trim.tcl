# Duty trim: the code that the calibration would fuse, and the chain's crosstalk with and without it

namespace eval trim {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # The code is fused once at 1.2 V and 27 C, so the search keeps the corner's models and mismatch
    # draw and replaces only the temperature and the supply.
    variable testerVdd 1.2
    variable testerTemp 27

    # A run whose start was further than this from the duty it measured is repeated from there.
    variable dutyTolerance 0.0005

    # The nominal step of one code, for the first guesses
    variable dutyStep 0.0025

    # MON levels, as a fraction of the supply, that count as a decision
    variable lowLimit 0.2
    variable highLimit 0.8

    # One device of each block whose mismatch draw the search and the chain must share
    variable drawDevices {
        monitor {xmonitor.xch.xm1.nsg13_lv_pmos xdut.xmon.xch.xm1.nsg13_lv_pmos}
        divider {xphasegen.xlm.xm1.nsg13_lv_nmos xdut.xphase.xlm.xm1.nsg13_lv_nmos}
    }

    # search state, by code
    variable runs 0
    variable results {}
    variable searchDraws {}
    variable simulator {}
}

source [file join $trim::root benches lib measure.tcl]

proc trim::fail {message} {
    return -code error "trim: $message"
}

# Header for the tester conditions

proc trim::searchHeader {text} {
    variable testerVdd
    variable testerTemp
    set replaced 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.temp\s} $line]} {
            lappend lines ".temp $testerTemp"
            incr replaced
        } elseif {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            lappend lines ".param vdd=$testerVdd"
            incr replaced
        } else {
            lappend lines $line
        }
    }
    if {$replaced != 2} {
        fail "the header does not hold exactly one .temp and one .param vdd line"
    }
    return [join $lines \n]
}

# Draw prints

# Prints the delvto draw of each device in drawDevices, in the search deck (index 0) or the chain (1).
proc trim::drawPrint {which} {
    variable drawDevices
    set text "set numdgt=10\n"
    set names {}
    dict for {block paths} $drawDevices {
        append text "let draw_$block = @n.[lindex $paths $which]\[delvto\]\n"
        lappend names draw_$block
    }
    append text "print [join $names]\n"
    return $text
}

proc trim::parseDraws {log} {
    variable drawDevices
    set draws {}
    foreach block [dict keys $drawDevices] {
        set found [regexp -all -inline -line "^draw_$block = (\\S+)\\s*$" $log]
        if {[llength $found] != 2} {
            fail "log has [expr {[llength $found] / 2}] draw_$block lines, not one"
        }
        set value [lindex $found 1]
        if {![measure::is_finite $value]} {
            fail "log gives draw_$block as '$value'"
        }
        dict set draws $block $value
    }
    return $draws
}

# Fails unless two sets of draws are equal. The same draw prints the same ten digits.
proc trim::compareDraws {expected actual where} {
    dict for {block value} $expected {
        if {![dict exists $actual $block]} {
            fail "$where has no draw of the $block device"
        }
        set other [dict get $actual $block]
        if {abs($value - $other) > 1e-9 * max(abs($value), abs($other), 1e-12)} {
            fail "$where drew $block delvto = $other against $value in the search, so it simulates another die"
        }
    }
}

# Search deck

# The monitor's averages start at the DC values of their dividers (0.875, 0.75 and 0.7425 of each
# clock's own average), and the decision is read over the last 5 ns of 50.
proc trim::searchDeck {headerPath netlist code ckDuty ckbDuty} {
    set bits {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend bits [expr {($code >> $bit) & 1}]
    }
    lassign $bits b4 b3 b2 b1 b0
    set deck [string map [list @HEADER@ $headerPath @NETLIST@ $netlist @CODE@ $code \
        @CKDUTY@ $ckDuty @CKBDUTY@ $ckbDuty @B4@ $b4 @B3@ $b3 @B2@ $b2 @B1@ $b1 @B0@ $b0 \
        @DRAWS@ [drawPrint 0]] {* duty trim search, code @CODE@
.include @HEADER@
.include @NETLIST@
.param ckduty=@CKDUTY@
.param ckbduty=@CKBDUTY@

* The phase generator and the monitor come first, as in tomquad_top, so they draw the same mismatch.
Xphasegen ckin rstb duty4 duty3 duty2 duty1 duty0 p0 p90 p180 p270 ck ckb rstq vdd 0 tomquad_phasegen
Xmonitor ck ckb mon_hi mon_lo vdd 0 tomquad_monitor

Vsupply vdd 0 {vdd}
Vclock clock_source 0 PULSE(0 {vdd} 0.1n 30p 30p 282.5p 625p)
Rclock clock_source ckin 50
Vreset rstb 0 PWL(0 0 1n 0 1.03n {vdd})
Vduty4 duty4 0 {@B4@*vdd}
Vduty3 duty3 0 {@B3@*vdd}
Vduty2 duty2 0 {@B2@*vdd}
Vduty1 duty1 0 {@B1@*vdd}
Vduty0 duty0 0 {@B0@*vdd}

* estimated wire loads, as in tomquad_top, and the phase lines
Cck ck 0 20f
Cckb ckb 0 20f
Cp0 p0 0 0.2p
Cp90 p90 0 0.2p
Cp180 p180 0 0.2p
Cp270 p270 0 0.2p

.ic v(xmonitor.a1k)={0.875*ckduty*vdd} v(xmonitor.a2k)={0.75*ckduty*vdd} v(xmonitor.a3k)={0.7425*ckduty*vdd}
+ v(xmonitor.a1b)={0.875*ckbduty*vdd} v(xmonitor.a2b)={0.75*ckbduty*vdd} v(xmonitor.a3b)={0.7425*ckbduty*vdd}

.options method=gear reltol=1e-4
.tran 5p 50n 0 10p

.control
set num_threads=1
@DRAWS@save v(mon_hi) v(mon_lo) v(ck) v(ckb) v(vdd)
run
let supply = v(vdd)[0]
meas tran hi avg v(mon_hi) from=45n to=50n
meas tran lo avg v(mon_lo) from=45n to=50n
meas tran ck_avg avg v(ck) from=40n to=50n
meas tran ckb_avg avg v(ckb) from=40n to=50n
let hi_level = hi/supply
let lo_level = lo/supply
let ck_duty = ck_avg/supply
let ckb_duty = ckb_avg/supply
echo "search: hi_level $&hi_level"
echo "search: lo_level $&lo_level"
echo "search: ck_duty $&ck_duty"
echo "search: ckb_duty $&ckb_duty"
.endc
.end
}]
    return $deck
}

# Reads the figures of one search run. A missing, repeated or garbled figure fails.
proc trim::parseSearchLog {log} {
    set figures {}
    foreach name {hi_level lo_level ck_duty ckb_duty} {
        set found [regexp -all -inline -line "^search: $name (.*)$" $log]
        if {[llength $found] != 2} {
            fail "search log has [expr {[llength $found] / 2}] $name lines, not one"
        }
        set value [string trim [lindex $found 1]]
        if {![measure::is_finite $value]} {
            fail "search log gives $name as '$value'"
        }
        dict set figures $name $value
    }
    dict set figures draws [parseDraws $log]
    return $figures
}

# One MON output as a decision. A level between the limits is no decision and fails.
proc trim::decide {name value code} {
    variable lowLimit
    variable highLimit
    if {$value < $lowLimit} {
        return 0
    }
    if {$value > $highLimit} {
        return 1
    }
    fail "$name at code $code sits at [format %.3f $value] of the supply, which is no decision"
}

# First guess of a duty for a code, extrapolated from the two nearest codes already measured
proc trim::dutyGuess {code key sign} {
    variable results
    variable dutyStep
    set known [lsort -integer [dict keys $results]]
    if {![llength $known]} {
        return [expr {0.5 + $sign * ($code - 16) * $dutyStep}]
    }
    set byDistance [lsort -integer -index 0 [lmap other $known {list [expr {abs($other - $code)}] $other}]]
    set nearest [lindex $byDistance 0 1]
    set nearestDuty [dict get $results $nearest $key]
    set slope [expr {$sign * $dutyStep}]
    if {[llength $byDistance] > 1} {
        set second [lindex $byDistance 1 1]
        set slope [expr {($nearestDuty - [dict get $results $second $key]) / double($nearest - $second)}]
    }
    return [expr {$nearestDuty + ($code - $nearest) * $slope}]
}

# Runs one code, from the duties that it is expected to give on CK and CKB, and repeats it from the
# measured duties when either start was off. The averages settle over tens of nanoseconds, so a
# wrong start on either side shows up as a wrong decision.
proc trim::evaluate {code} {
    variable results
    variable runs
    variable simulator
    variable dutyTolerance
    variable searchDraws
    if {[dict exists $results $code]} {
        return [dict get $results $code]
    }
    set ckGuess [dutyGuess $code ck_duty 1]
    set ckbGuess [dutyGuess $code ckb_duty -1]
    set pass 1
    while 1 {
        incr runs
        set figures [{*}$simulator $code $ckGuess $ckbGuess $pass]
        set draws [dict get $figures draws]
        if {![llength $searchDraws]} {
            set searchDraws $draws
        } else {
            compareDraws $searchDraws $draws "search run at code $code"
        }
        set ckDuty [dict get $figures ck_duty]
        set ckbDuty [dict get $figures ckb_duty]
        if {abs($ckDuty - $ckGuess) <= $dutyTolerance && abs($ckbDuty - $ckbGuess) <= $dutyTolerance} {
            break
        }
        if {$pass >= 2} {
            break
        }
        set ckGuess $ckDuty
        set ckbGuess $ckbDuty
        incr pass
    }
    set result [dict create ck_duty $ckDuty ckb_duty $ckbDuty \
        hi [decide MON_HI [dict get $figures hi_level] $code] \
        lo [decide MON_LO [dict get $figures lo_level] $code]]
    dict set results $code $result
    return $result
}

# Over the codes that were run, the CK duty must rise and the CKB duty fall with the code, MON_LO
# must be high only below the found code and MON_HI high only above it.
proc trim::checkMonotonic {code} {
    variable results
    set previous {}
    foreach other [lsort -integer [dict keys $results]] {
        set result [dict get $results $other]
        if {[llength $previous]} {
            lassign $previous lastCode lastCk lastCkb
            if {[dict get $result ck_duty] <= $lastCk || [dict get $result ckb_duty] >= $lastCkb} {
                fail "the duty is not monotonic in code: code $lastCode gives CK [format %.4f $lastCk] and CKB [format %.4f $lastCkb], code $other gives CK [format %.4f [dict get $result ck_duty]] and CKB [format %.4f [dict get $result ckb_duty]]"
            }
        }
        set previous [list $other [dict get $result ck_duty] [dict get $result ckb_duty]]
        if {$other < $code && ([dict get $result hi] || ![dict get $result lo])} {
            fail "code $other below the found code $code has MON_HI [dict get $result hi] and MON_LO [dict get $result lo], so the monitor is not monotonic in code"
        }
        if {$other > $code && [dict get $result lo]} {
            fail "code $other above the found code $code has MON_LO high, so the monitor is not monotonic in code"
        }
    }
}

# The first code with MON_LO low, which must have MON_HI low too. Code 16's duty predicts the code
# that centres CK, and the search walks from there to the edge of MON_LO. Each search run takes minutes,
# and a close prediction needs fewer of them than a bisection over 32 codes.
proc trim::findCode {} {
    variable runs
    variable results
    variable dutyStep
    set nominal [evaluate 16]
    set code [expr {16 + round((0.5 - [dict get $nominal ck_duty]) / $dutyStep)}]
    set code [expr {min(31, max(0, $code))}]
    if {[dict get [evaluate $code] lo]} {
        while {[dict get [evaluate $code] lo]} {
            if {$code == 31} {
                fail "MON_LO is high up to code 31, the top code, so the duty stays below the dead zone ($runs runs)"
            }
            incr code
        }
    } else {
        while {$code > 0 && ![dict get [evaluate [expr {$code - 1}]] lo]} {
            incr code -1
        }
    }
    checkMonotonic $code
    if {[dict get $results $code hi]} {
        fail "code $code is the first with MON_LO low but has MON_HI high, so no code lies inside the dead zone ($runs runs)"
    }
    return $code
}

proc trim::resetSearch {command} {
    variable runs 0
    variable results {}
    variable searchDraws {}
    variable simulator $command
}

proc trim::readFile {path} {
    if {![file readable $path]} {
        fail "$path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc trim::writeFile {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# One search run with ngspice
proc trim::ngspiceSearch {folder headerPath netlist code ckDuty ckbDuty pass} {
    set deck [file join $folder code$code.$pass.sp]
    set logPath [file join $folder code$code.$pass.log]
    writeFile $deck [searchDeck $headerPath $netlist $code $ckDuty $ckbDuty]
    if {[catch {exec ngspice -b $deck > $logPath 2>@1} message]} {
        fail "search run at code $code failed ($message), see $logPath"
    }
    return [readSearchLog $logPath]
}

proc trim::readSearchLog {path} {
    if {[catch {parseSearchLog [readFile $path]} figures]} {
        fail "[string map {{trim: } {}} $figures], see $path"
    }
    return $figures
}

proc trim::environment {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
    }
    foreach path [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)] {
        if {![file readable $path]} {
            fail "$path is missing or unreadable"
        }
    }
}

# Step 1: the search at the tester conditions

proc trim::search {} {
    variable runs
    variable results
    variable searchDraws
    set searchDir [file join $::env(SIGNOFF_DIR) search]
    file mkdir $searchDir
    set headerPath [file join $searchDir header.spice]
    writeFile $headerPath [searchHeader [readFile $::env(SIGNOFF_HEADER)]]
    resetSearch [list trim::ngspiceSearch $searchDir $headerPath $::env(SIGNOFF_NETLIST)]
    set code [findCode]
    puts "code = $code"
    puts "search_runs = $runs"
    puts "search_duty_pct = [format %.4f [expr {100.0 * [dict get $results $code ck_duty]}]]"
    puts "search_ckb_duty_pct = [format %.4f [expr {100.0 * [dict get $results $code ckb_duty]}]]"
    puts "search_draw_monitor_uv = [format %.4f [expr {1e6 * [dict get $searchDraws monitor]}]]"
    puts "search_draw_divider_uv = [format %.4f [expr {1e6 * [dict get $searchDraws divider]}]]"
    return $code
}

# Chain deck from benches/lib/chain_fc.sp. The draws are printed ahead of the run, so the log shows
# them even if the run fails.
proc trim::chainDeck {template code header netlist corner} {
    variable root
    if {[string first @ROOT@ $template] < 0 || [string first @CODE@ $template] < 0} {
        fail "the chain template lacks the @ROOT@ or @CODE@ token"
    }
    set anchor "set num_threads=1\n"
    if {[string first $anchor $template] < 0} {
        fail "the chain template has no '[string trim $anchor]' line to put the draw print after"
    }
    set template [string map [list $anchor "$anchor[drawPrint 1]"] $template]
    set text "* tomquad chain at duty code $code, $corner\n.include $header\n.include $netlist\n"
    append text [string map [list @ROOT@ $root @CODE@ $code] $template]
    return $text
}

# Step 2: one chain run, at the found code and then at code 16 (the deck steps the code at the first
# nominal segment)

proc trim::chain {code} {
    variable root
    variable searchDraws
    set folder [file join $::env(SIGNOFF_DIR) chain]
    file mkdir $folder
    file delete -force [file join $folder wave.txt]
    set template [readFile [file join $root benches lib chain_fc.sp]]
    writeFile [file join $folder run.sp] [chainDeck $template $code $::env(SIGNOFF_HEADER) \
        $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_CORNER)]
    set log [file join $folder run.log]
    if {[catch {exec sh -c "cd '$folder' && exec ngspice -b run.sp > run.log 2>&1"} message]} {
        fail "chain run failed ($message, see $log)"
    }

    if {[catch {parseDraws [readFile $log]} draws]} {
        fail "chain: $draws, see $log"
    }
    compareDraws $searchDraws $draws chain
    puts "chain_draw_monitor_uv = [format %.4f [expr {1e6 * [dict get $draws monitor]}]]"
    puts "chain_draw_divider_uv = [format %.4f [expr {1e6 * [dict get $draws divider]}]]"
    return [file join $folder wave.txt]
}

# Step 3: crosstalk from the phase-reversed carrier segments at each code

proc trim::crosstalk {wave} {
    variable root
    set schedulePath [file join $root benches stim trim.sched]
    if {[catch {
        set values [measure::segment_values $wave $schedulePath margin]
        foreach code {found nominal} {
            foreach phase {0 180 90 270} {
                if {![dict exists $values ${code}_$phase]} {
                    error "schedule has no segment ${code}_$phase"
                }
            }
            set r0 [measure::reversal [dict get $values ${code}_0] [dict get $values ${code}_180]]
            set r90 [measure::reversal [dict get $values ${code}_90] [dict get $values ${code}_270]]
            set xtalk($code) [measure::db [measure::xtalk $r0 $r90]]
        }
    } message]} {
        fail "crosstalk: $message"
    }
    puts "xtalk_db = [format %.2f $xtalk(found)]"
    puts "xtalk_untrimmed_db = [format %.2f $xtalk(nominal)]"
    puts "span_margin_ns = [format %.3f [expr {1e9 * $margin}]]"
}

proc trim::main {argv} {
    variable root
    environment
    set code [search]
    if {"--search-only" in $argv} {
        return
    }
    crosstalk [chain $code]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {trim::main $argv} message]} {
        puts stderr [expr {[string match trim:* $message] ? $message : "trim: $message"}]
        exit 1
    }
}
