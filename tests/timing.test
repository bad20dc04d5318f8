# Tests of the control-line timing and settling measures in benches/lib/measure.tcl

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]

proc near {a b {tolerance 1e-15}} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# Square wave sampled every 5 ps: high from each start in starts for width seconds
proc square {starts width stop} {
    set times {}
    set values {}
    for {set k 0} {$k * 5e-12 <= $stop} {incr k} {
        set time [expr {$k * 5e-12}]
        set value 0.0
        foreach start $starts {
            if {$time >= $start && $time < $start + $width} {
                set value 1.2
            }
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

# Pulse widths

test widths-known {least and largest width of unequal pulses, in both orders} -body {
    lassign [square {1e-9 3e-9} 0.6e-9 5e-9] times first
    lassign [square {1e-9} 0.55e-9 5e-9] - a
    lassign [square {3e-9} 0.6e-9 5e-9] - b
    set mixed [lmap x $a y $b {expr {max($x, $y)}}]
    lassign [square {1e-9} 0.6e-9 5e-9] - c
    lassign [square {3e-9} 0.55e-9 5e-9] - d
    set swapped [lmap x $c y $d {expr {max($x, $y)}}]
    lassign [measure::pulse_widths $times $mixed p0] least1 largest1
    lassign [measure::pulse_widths $times $swapped p0] least2 largest2
    list [near $least1 0.55e-9 3e-12] [near $largest1 0.6e-9 3e-12] \
        [near $least2 0.55e-9 3e-12] [near $largest2 0.6e-9 3e-12]
} -result {1 1 1 1}

test widths-start {pulses before start are left out} -body {
    lassign [square {1e-9} 0.3e-9 5e-9] times a
    lassign [square {3e-9} 0.6e-9 5e-9] - b
    set both [lmap x $a y $b {expr {max($x, $y)}}]
    lassign [measure::pulse_widths $times $both p0 2e-9] least
    near $least 0.6e-9 3e-12
} -result 1

test widths-none {a line with no complete pulse after start fails} -body {
    lassign [square {1e-9} 0.6e-9 5e-9] times values
    measure::pulse_widths $times $values p0 2e-9
} -returnCodes error -match glob -result {*no complete pulse*}

# Gaps

test gap-known {the least of unequal gaps, in both orders} -body {
    list [near [measure::least_gap {1e-9 11e-9} {1.3e-9 11.1e-9} 5e-9 g] 0.1e-9] \
        [near [measure::least_gap {1e-9 11e-9} {1.1e-9 11.3e-9} 5e-9 g] 0.1e-9]
} -result {1 1}

test gap-not-doubled {a gap of 1.25 ns reads 1.25 ns, not twice or half} -body {
    near [measure::least_gap {2e-9} {3.25e-9 13.25e-9} 5e-9 g] 1.25e-9
} -result 1

test gap-negative {an edge that comes before its reference fails, though the next frame's comes after} -body {
    measure::least_gap {10e-9} {9.2e-9 19.2e-9} 5e-9 reset_to_window
} -returnCodes error -match glob -result {*reset_to_window: negative gap*}

test gap-other-frame {an edge found only in another frame fails} -body {
    measure::least_gap {10e-9} {18.9e-9} 5e-9 reset_to_window
} -returnCodes error -match glob -result {*no edge within 5 ns*}

test gap-empty {no reference edge fails} -body {
    measure::least_gap {} {1e-9} 5e-9 g
} -returnCodes error -match glob -result {*no edge to measure from*}

# Selected windows

test selected-known {only the window inside the select pulse is taken} -body {
    lassign [square {1e-9 2.25e-9 3.5e-9} 0.6e-9 6e-9] times phase
    lassign [square {1.9e-9} 1.0e-9 6e-9] - select
    set starts [measure::selected_windows $times $phase $select p0]
    list [llength $starts] [near [lindex $starts 0] 2.25e-9 3e-12]
} -result {1 1}

# Settled rises

test settled-fraction {90 % of a linear 100 ps rise is 90 ps after it starts, not 50} -body {
    set times {0 1e-9 1.1e-9 2e-9}
    set values {0 0 1.2 1.2}
    near [lindex [measure::settled_rises $times $values 0.9 sel] 0] 1.09e-9 1e-14
} -result 1

test settled-flat {a line that never moves fails} -body {
    measure::settled_rises {0 1e-9} {0.3 0.3} 0.9 sel
} -returnCodes error -match glob -result {*does not toggle*}

# Settling at the strobe

proc exponential {start tau final stop} {
    set times {}
    set values {}
    for {set k 0} {$k * 10e-12 <= $stop} {incr k} {
        set time [expr {$k * 10e-12}]
        lappend times $time
        lappend values [expr {$time < $start ? 0.0 : $final * (1 - exp(-($time - $start) / $tau))}]
    }
    return [list $times $values]
}

test settling-known {a 0.5 ns settle read at 1 ns and judged at 2.5 ns} -body {
    lassign [exponential 1e-9 0.5e-9 10e-3 5e-9] times output
    set error [measure::settling_error $times $output {2e-9} {3.5e-9 8e-9} 2.5e-9 iout]
    near $error [expr {10e-3 * (exp(-2) - exp(-5))}] 2e-6
} -result 1

test settling-sign {a falling output gives the same distance as a rising one} -body {
    lassign [exponential 1e-9 0.5e-9 -10e-3 5e-9] times output
    set error [measure::settling_error $times $output {2e-9} {3.5e-9} 2.5e-9 iout]
    near $error [expr {10e-3 * (exp(-2) - exp(-5))}] 2e-6
} -result 1

test settling-largest {the largest of two strobes, in both orders} -body {
    lassign [exponential 1e-9 0.5e-9 10e-3 5e-9] times output
    set a [measure::settling_error $times $output {1.5e-9 2.5e-9} {2.6e-9 3.5e-9} 1.2e-9 iout]
    set b [measure::settling_error $times $output {2.5e-9 1.5e-9} {2.6e-9 3.5e-9} 1.2e-9 iout]
    list [near $a $b 1e-12] [expr {$a > 3e-3}]
} -result {1 1}

test settling-no-reset {a strobe with no reset after it within bound fails} -body {
    lassign [exponential 1e-9 0.5e-9 10e-3 5e-9] times output
    measure::settling_error $times $output {2e-9} {1e-9 4.9e-9} 2.5e-9 iout
} -returnCodes error -match glob -result {*no reset within*}

test settling-outside {a reset past the record fails} -body {
    lassign [exponential 1e-9 0.5e-9 10e-3 5e-9] times output
    measure::settling_error $times $output {4e-9} {6e-9} 2.5e-9 iout
} -returnCodes error -match glob -result {*outside the record*}

# Banks

test banks-known {samples alternate between the banks with the readout line} -body {
    lassign [square {0 10e-9} 5e-9 20e-9] times evia
    measure::sample_banks $times $evia {{2e-9 0 0} {7e-9 0 0} {12e-9 0 0} {17e-9 0 0}} evia
} -result {A B A B}

test banks-flat {a readout line that never toggles fails} -body {
    measure::sample_banks {0 1e-9} {0 0} {{0.5e-9 0 0}} evia
} -returnCodes error -match glob -result {*does not toggle*}

cleanupTests
