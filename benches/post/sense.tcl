# Quadrature sense: how far I + jQ turns when the carrier advances by a quarter period

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]

set run [measure::bench_run sense]
set values [dict get $run values]
foreach phase {0 180 90 270} {
    if {![dict exists $values fc_$phase]} {
        error "sense: no segment fc_$phase"
    }
}
set r0 [measure::reversal [dict get $values fc_0] [dict get $values fc_180]]
set r90 [measure::reversal [dict get $values fc_90] [dict get $values fc_270]]

puts [format "rotation_step_deg = %.2f" [measure::rotation_step $r0 $r90]]
puts [format "span_margin_ns = %.3f" [expr {1e9 * [dict get $run margin]}]]
