# Tests of the post scripts in benches/post on synthetic chain runs

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root tests cases synth.tcl]

set post [file join $root benches post]
set stim [file join $root benches stim]

proc near {a b {tolerance 1e-9}} {
    return [expr {abs($a - $b) <= $tolerance}]
}

proc run {bench gains rotation error offset mirror} {
    set segments [measure::read_schedule [file join $::stim $bench.sched]]
    set wave [synth::chain $bench.txt $segments [list synth::response $gains $rotation $error $offset $mirror]]
    lassign [synth::post [file join $::post $bench.tcl] $wave] status output
    if {$status} {
        error "post $bench failed: $output"
    }
    return [synth::figures $output]
}

# QPSK

test qpsk-known {a rotated, offset burst with a gain of 4} -body {
    set figures [run qpsk {default {4.0 4.0}} 100 0 {0.003 -0.012} 0]
    list [dict get $figures sign_errors] [dict get $figures symbols] [dict get $figures offset_mv] \
        [dict get $figures rotation_deg] [dict get $figures gain_db] [dict size $figures]
} -result {0 16 12.0000 100.00 12.041 22}

test qpsk-timing {window widths, select margin and the reset gaps of the synthetic chain's lines} -body {
    set figures [run qpsk {default {4.0 4.0}} 100 0 {0.003 -0.012} 0]
    lmap name {window_min_ps window_max_ps select_margin_ps reset_to_window_ps reset_to_share_ps settle_i_mv} {
        dict get $figures $name
    }
} -result {625.0 625.0 346.0 1855.0 625.0 0.0000}

test qpsk-banks {a 4 mV step on every second sample reads as the banks' offset difference, either sign} -body {
    set segments [measure::read_schedule [file join $stim qpsk.sched]]
    set result {}
    foreach alternate {0.004 -0.004} {
        set wave [synth::chain banks.txt $segments [list synth::response {default {4.0 4.0}} 30 0 {0 0} 0] \
            {} {7.0 -7.0} $alternate]
        lassign [synth::post [file join $post qpsk.tcl] $wave] status output
        set figures [synth::figures $output]
        lappend result $status [dict get $figures bank_offset_i_mv] [dict get $figures bank_offset_q_mv] \
            [dict get $figures bank_gain_i_db]
    }
    set result
} -result {0 -4.000 -4.000 0.000 0 4.000 4.000 0.000}

test qpsk-no-clear {a chain wave without the clear lines fails} -body {
    set segments [measure::read_schedule [file join $stim qpsk.sched]]
    set wave [synth::chain plain.txt $segments [list synth::response {default {4.0 4.0}} 30 0 {0 0} 0]]
    set text [synth::read $wave]
    set lines [split $text \n]
    set header [lindex $lines 0]
    set drop [lsearch -exact [regexp -all -inline {\S+} $header] cleari]
    set kept {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields]} {
            lappend kept [join [lreplace $fields $drop $drop] "  "]
        }
    }
    set wave [synth::write no_clear.txt "[join $kept \n]\n"]
    lindex [synth::post [file join $post qpsk.tcl] $wave] 0
} -result 1

test qpsk-imbalance {I and Q gains of 4 and 2 read 6.02 dB of imbalance, and -6.02 dB swapped} -body {
    set one [run qpsk {default {4.0 2.0}} 30 0 {0 0} 0]
    set two [run qpsk {default {2.0 4.0}} 30 0 {0 0} 0]
    list [dict get $one iq_imbalance_db] [dict get $two iq_imbalance_db] [dict get $one gain_i_db] [dict get $one gain_q_db]
} -result {6.021 -6.021 12.041 6.021}

test qpsk-offset-order {offset_mv takes the larger of I and Q in both orders} -body {
    list [dict get [run qpsk {default {1.0 1.0}} 0 0 {-0.007 0.002} 0] offset_mv] \
        [dict get [run qpsk {default {1.0 1.0}} 0 0 {0.002 -0.007} 0] offset_mv]
} -result {7.0000 7.0000}

test qpsk-mirror {a mirrored burst reports sign errors} -body {
    expr {[dict get [run qpsk {default {4.0 4.0}} 20 0 {0 0} 1] sign_errors] > 0}
} -result 1

test qpsk-missing-wave {no wave file fails} -body {
    lindex [synth::post [file join $post qpsk.tcl] ""] 0
} -result 1

test qpsk-garbled-wave {a garbled wave file fails} -body {
    set wave [synth::write bad.txt "time strb iout qout\n0 0 0 0\n1e-9 1 0 --\n"]
    lindex [synth::post [file join $post qpsk.tcl] $wave] 0
} -result 1

test qpsk-no-signoff-dir {no SIGNOFF_DIR fails} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set status [catch {exec [info nameofexecutable] [file join $post qpsk.tcl] 2>@1}]
    array set ::env $saved
    set status
} -result 1

# Tones

test tones-known {rejection holds the smallest wanted gain against the largest unwanted one} -body {
    set figures [run tones {2400000000.0 {3.0 2.0} 2600000000.0 {0.1 0.2} 3200000000.0 {0.05 0.02}} 33 0 {0.01 0.02} 0]
    list [dict get $figures rej_2g6_db] [dict get $figures rej_3g2_db] [dict get $figures gain_db]
} -result {20.00 32.04 7.959}

test tones-order {the same figures with I and Q gains swapped} -body {
    set figures [run tones {2400000000.0 {2.0 3.0} 2600000000.0 {0.2 0.1} 3200000000.0 {0.02 0.05}} -140 0 {0 0} 0]
    list [dict get $figures rej_2g6_db] [dict get $figures rej_3g2_db] [dict get $figures gain_db]
} -result {20.00 32.04 7.959}

test tones-xtalk {a quadrature error of 10.8 degrees at a rotation of 39.6} -body {
    set figures [run tones {default {1.0 1.0}} 39.6 10.8 {0 0} 0]
    dict get $figures xtalk_db
} -result -14.55

test tones-array {the drawn array's run reads the 3.2 GHz rejection and no 2.6 GHz figure} -body {
    set segments [measure::read_schedule [file join $stim array_tones.sched]]
    set wave [synth::chain array_tones.txt $segments \
        [list synth::response {2400000000.0 {3.0 2.0} 3200000000.0 {0.05 0.02}} 33 0 {0.01 0.02} 0]]
    lassign [synth::post [file join $post tones.tcl] $wave array_tones] status output
    set figures [synth::figures $output]
    list $status [dict get $figures rej_3g2_db] [dict get $figures gain_db] [dict exists $figures rej_2g6_db]
} -result {0 32.04 7.959 0}

test tones-array-short {a drawn array's run that stops before its 3.2 GHz tones fails} -body {
    set segments [measure::read_schedule [file join $stim array_tones.sched]]
    set wave [synth::chain short.txt [lrange $segments 0 3] [list synth::response {default {1.0 1.0}} 0 0 {0 0} 0]]
    lindex [synth::post [file join $post tones.tcl] $wave array_tones] 0
} -result 1

test tones-missing-wave {no wave file fails} -body {
    lindex [synth::post [file join $post tones.tcl] ""] 0
} -result 1

# Quadrature sense

test sense-known {a quarter turn, minus a quarter turn with Q mirrored, and 67.06 with gains 2 and 3 and 5 degrees of error} -body {
    list [dict get [run sense {default {2.0 2.0}} 40 0 {0.01 0} 0] rotation_step_deg] \
        [dict get [run sense {default {2.0 2.0}} 40 0 {0.01 0} 1] rotation_step_deg] \
        [dict get [run sense {default {2.0 3.0}} 40 5 {0.01 0} 0] rotation_step_deg]
} -result {90.00 -90.00 67.06}

test sense-missing-wave {no wave file fails} -body {
    lindex [synth::post [file join $post sense.tcl] ""] 0
} -result 1

# Compression

test compress-known {gains of 3 and 2.4 differ by 20 log10(0.8)} -body {
    set segments [measure::read_schedule [file join $stim compress.sched]]
    set wave [synth::chain compress.txt $segments [list apply {{segment} {
        set gain [expr {[dict get $segment amp] < 0.01 ? 3.0 : 2.4}]
        synth::response [list default [list $gain $gain]] 50 0 {0.02 0.01} 0 $segment
    }}]]
    lassign [synth::post [file join $post compress.tcl] $wave] status output
    set figures [synth::figures $output]
    list $status [dict get $figures gain_small_db] [dict get $figures gain_large_db] [dict get $figures gain_delta_db]
} -result {0 9.542 7.604 -1.938}

test compress-banks {a bank offset of 4 mV reads 4 mV whichever bank is higher} -body {
    set segments [measure::read_schedule [file join $stim compress.sched]]
    set result {}
    foreach alternate {0.004 -0.004} {
        set wave [synth::chain banks.txt $segments [list synth::response {default {2.0 2.0}} 20 0 {0 0} 0] \
            {} {7.0 -7.0} $alternate]
        lassign [synth::post [file join $post compress.tcl] $wave] status output
        lappend result $status [dict get [synth::figures $output] bank_difference_mv]
    }
    set result
} -result {0 4.000 0 4.000}

test compress-missing-column {a wave without qout fails} -body {
    set wave [synth::write no_qout.txt "time strb iout\n0 0 0\n1e-9 1 0\n"]
    lindex [synth::post [file join $post compress.tcl] $wave] 0
} -result 1

synth::cleanup
cleanupTests
