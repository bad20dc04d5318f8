# Tests of benches/lib/loop_margin.inc on loop gains written in s

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set template [file join $root tests cases loop_margin.sp]
set script [file join $root benches lib loop_margin.inc]
set temp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set work [file join $temp loop_margin-[pid]]
file mkdir $work

# Runs the case deck with one loop gain and returns the exit code and the figures
proc margin {name loop {marginScript ""}} {
    global template script work
    if {$marginScript eq ""} {
        set marginScript $script
    }
    set in [open $template]
    set deck [string map [list @LOOP@ $loop @MARGIN@ $marginScript] [read $in]]
    close $in
    set path [file join $work $name.sp]
    set out [open $path w]
    puts $out $deck
    close $out
    set code [catch {exec ngspice -b $path 2>@1} log]
    set figures [dict create code $code]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line - key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}
proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# Expected margins come from the same expressions evaluated on a grid of 1e-5 decade.

test margin-known {two poles at 1 MHz and 200 MHz, 40 dB: 66.16 deg at 91.0 MHz} -body {
    set f [margin known {100/(1+s/(2*pi*1e6))/(1+s/(2*pi*200e6))}]
    list [dict get $f code] [dict get $f unity_crossings] \
        [near [dict get $f phase_margin_deg] 66.16 0.3] [near [dict get $f unity_mhz] 91.01 0.5]
} -result {0 1 1 1}

test margin-three-poles {three poles at 1 MHz, 20 dB: -187.0 deg at 1.908 MHz, so 7.0 deg} -body {
    set f [margin three {10/(1+s/(2*pi*1e6))^3}]
    list [dict get $f code] [near [dict get $f phase_margin_deg] 7.03 0.3]
} -result {0 1}

test margin-wrong-sign {the same loop with its sign swapped fails} -body {
    set f [margin wrong {-100/(1+s/(2*pi*1e6))/(1+s/(2*pi*200e6))}]
    list [dict get $f code] [dict exists $f phase_margin_deg]
} -result {1 0}

test margin-second-worse {a resonance at 1 GHz crosses again at 1024 MHz with 29.1 deg, against 90.1 deg first} -body {
    set f [margin second {100/(1+s/(2*pi*1e6))/(1+s/(12*2*pi*1e9)+(s/(2*pi*1e9))^2)}]
    list [dict get $f code] [dict get $f unity_crossings] \
        [near [dict get $f phase_margin_deg] 29.14 0.5] [near [dict get $f unity_mhz] 1023.6 5]
} -result {0 3 1 1}

test margin-first-worse {a band-pass bump at 100 MHz with 120 deg leaves the first crossing's 7.5 deg} -body {
    set f [margin first {10/(1+s/(2*pi*1e6))^3+2*(s/(5*2*pi*100e6))/(1+s/(5*2*pi*100e6)+(s/(2*pi*100e6))^2)}]
    list [dict get $f code] [dict get $f unity_crossings] \
        [near [dict get $f phase_margin_deg] 7.50 0.3] [near [dict get $f unity_mhz] 1.909 0.01]
} -result {0 3 1 1}

test margin-no-crossing {a loop under unity everywhere fails} -body {
    dict get [margin low {0.5/(1+s/(2*pi*1e6))}] code
} -result 1

test margin-never-falls {a loop above unity at the end of the sweep fails} -body {
    dict get [margin flat {100+0*s}] code
} -result 1

test margin-missing-loop {an undefined loop vector fails} -body {
    dict get [margin missing {nosuch*2}] code
} -result 1

test margin-garbled-loop {an unparsable loop expression fails} -body {
    dict get [margin garbled {100/(1+s/}] code
} -result 1

test margin-missing-script {a missing margin script fails} -body {
    dict get [margin noscript {100/(1+s/(2*pi*1e6))} [file join $work absent.inc]] code
} -result 1

file delete -force $work
cleanupTests
