# Tone rejection, gain and untrimmed crosstalk from the phase-reversed tones

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]

set run [measure::bench_run tones]
set segments [dict get $run segments]
set values [dict get $run values]

# Responses to carrier phases 0 and 90, each reversed against its opposite
foreach tone {fc f2g6 f3g2} {
    foreach phase {0 180 90 270} {
        set label ${tone}_$phase
        if {![dict exists $values $label]} {
            error "tones: no segment $label"
        }
    }
    set response($tone,0) [measure::reversal [dict get $values ${tone}_0] [dict get $values ${tone}_180]]
    set response($tone,90) [measure::reversal [dict get $values ${tone}_90] [dict get $values ${tone}_270]]

    # Gains are taken per unit of available amplitude, the same for every tone here
    set amp [dict get [lindex $segments [lsearch -index 1 $segments ${tone}_0]] amp]
    if {!($amp > 0)} {
        error "tones: $tone has no amplitude"
    }
    lassign [measure::singular $response($tone,0) $response($tone,90)] smax smin
    set largest($tone) [expr {$smax / $amp}]
    set smallest($tone) [expr {$smin / $amp}]
}

set rejection_2g6 [measure::db [expr {$smallest(fc) / $largest(f2g6)}]]
set rejection_3g2 [measure::db [expr {$smallest(fc) / $largest(f3g2)}]]
set gain [measure::db [expr {($largest(fc) + $smallest(fc)) / 2}]]
set crosstalk [measure::db [measure::xtalk $response(fc,0) $response(fc,90)]]

puts [format "rej_2g6_db = %.2f" $rejection_2g6]
puts [format "rej_3g2_db = %.2f" $rejection_3g2]
puts [format "gain_db = %.3f" $gain]
puts [format "xtalk_db = %.2f" $crosstalk]
puts [format "span_margin_ns = %.3f" [expr {1e9 * [dict get $run margin]}]]
