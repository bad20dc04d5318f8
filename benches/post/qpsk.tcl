# QPSK burst figures from the chain's strobed outputs

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]

set run [measure::bench_run qpsk]
set segments [dict get $run segments]
set values [dict get $run values]
set burst [measure::qpsk $values $segments]

# Gain over the data symbols, offset removed
set magnitudes {}
set amplitudes {}
foreach segment $segments {
    if {[dict get $segment role] ne "data"} {
        continue
    }
    lassign [dict get $values [dict get $segment label]] i q
    set i [expr {$i - [dict get $burst offset_i]}]
    set q [expr {$q - [dict get $burst offset_q]}]
    lappend magnitudes [expr {hypot($i, $q)}]
    lappend amplitudes [dict get $segment amp]
}
if {[lsort -unique $amplitudes] ne [lindex $amplitudes 0]} {
    error "data symbols of unequal amplitude"
}
set mean [expr {[tcl::mathop::+ {*}$magnitudes] / [llength $magnitudes]}]
set gain [measure::db [expr {$mean / [lindex $amplitudes 0]}]]

# I and Q gains from every preamble and data symbol, offset removed
set points {}
foreach segment $segments {
    if {[dict get $segment role] in {preamble data}} {
        lassign [dict get $values [dict get $segment label]] i q
        lappend points [list [dict get $segment phase] \
            [expr {$i - [dict get $burst offset_i]}] [expr {$q - [dict get $burst offset_q]}]]
    }
}
lassign [measure::channel_gains $points] gainI gainQ
set amp [lindex $amplitudes 0]

set offset [expr {1e3 * max(abs([dict get $burst offset_i]), abs([dict get $burst offset_q]))}]

# Decoded data symbols, as phases in degrees
set sentLine {}
set decodedLine {}
foreach segment $segments {
    if {[dict get $segment role] eq "data"} {
        lappend sentLine [expr {int([dict get $segment phase])}]
        set label [dict get $segment label]
        if {[dict exists $burst decoded $label]} {
            lappend decodedLine [dict get $burst decoded $label]
        } else {
            lappend decodedLine -
        }
    }
}
puts "sent:    $sentLine"
puts "decoded: $decodedLine"

puts "sign_errors = [dict get $burst sign_errors]"
puts "symbols = [dict get $burst symbols]"
puts [format "offset_mv = %.4f" $offset]
puts [format "rotation_deg = %.2f" [dict get $burst rotation_deg]]
puts [format "gain_db = %.3f" $gain]
puts [format "gain_i_db = %.3f" [measure::db [expr {$gainI / $amp}]]]
puts [format "gain_q_db = %.3f" [measure::db [expr {$gainQ / $amp}]]]
puts [format "iq_imbalance_db = %.3f" [measure::db [expr {$gainI / $gainQ}]]]
puts [format "span_margin_ns = %.3f" [expr {1e9 * [dict get $run margin]}]]
