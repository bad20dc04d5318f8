# Conversion gain at -40 dBm and -15 dBm from phase-reversed tones

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]

set run [measure::bench_run compress]
set segments [dict get $run segments]
set values [dict get $run values]

foreach size {small large} {
    foreach phase {0 180} {
        if {![dict exists $values ${size}_$phase]} {
            error "compress: no segment ${size}_$phase"
        }
    }
    lassign [measure::reversal [dict get $values ${size}_0] [dict get $values ${size}_180]] i q
    set amp [dict get [lindex $segments [lsearch -index 1 $segments ${size}_0]] amp]
    if {!($amp > 0)} {
        error "compress: $size has no amplitude"
    }
    set gain($size) [measure::db [expr {hypot($i, $q) / $amp}]]
    set output($size) [expr {hypot($i, $q)}]
}
set carrier $output(large)

# Bank to bank: the two samples of each -15 dBm segment come from the two banks
set difference 0.0
foreach phase {0 180} {
    set pair [dict get $run all large_$phase]
    if {[llength $pair] != 2} {
        error "compress: large_$phase holds [llength $pair] samples, not one from each bank"
    }
    lassign $pair first second
    foreach a $first b $second {
        set difference [expr {max($difference, abs($a - $b))}]
    }
}

puts [format "gain_small_db = %.3f" $gain(small)]
puts [format "gain_large_db = %.3f" $gain(large)]
puts [format "gain_delta_db = %.3f" [expr {$gain(large) - $gain(small)}]]
puts [format "bank_difference_mv = %.3f" [expr {1e3 * $difference}]]
puts [format "bank_difference_pct = %.3f" [expr {100 * $difference / $carrier}]]
puts [format "span_margin_ns = %.3f" [expr {1e9 * [dict get $run margin]}]]
