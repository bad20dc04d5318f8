# Tone rejection, gain and untrimmed crosstalk from the phase-reversed tones
# The argument names the stimulus (tones, or array_tones with the wanted and 3.2 GHz tones alone).

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]

set name [expr {$argc > 0 ? [lindex $argv 0] : "tones"}]
set run [measure::bench_run $name]
set segments [dict get $run segments]
set values [dict get $run values]

# Responses to carrier phases 0 and 90, each reversed against its opposite
set present {}
foreach tone {fc f2g6 f3g2} {
    if {[lsearch -index 1 $segments ${tone}_*] < 0} {
        continue
    }
    lappend present $tone
    foreach phase {0 180 90 270} {
        if {![dict exists $values ${tone}_$phase]} {
            error "tones: no segment ${tone}_$phase"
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
if {"fc" ni $present || [llength $present] < 2} {
    error "tones: $name has no wanted tone or no unwanted one"
}

if {"f2g6" in $present} {
    puts [format "rej_2g6_db = %.2f" [measure::db [expr {$smallest(fc) / $largest(f2g6)}]]]
}
if {"f3g2" in $present} {
    puts [format "rej_3g2_db = %.2f" [measure::db [expr {$smallest(fc) / $largest(f3g2)}]]]
}
puts [format "gain_db = %.3f" [measure::db [expr {($largest(fc) + $smallest(fc)) / 2}]]]
puts [format "xtalk_db = %.2f" [measure::db [measure::xtalk $response(fc,0) $response(fc,90)]]]
puts [format "span_margin_ns = %.3f" [expr {1e9 * [dict get $run margin]}]]
