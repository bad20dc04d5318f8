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
}

puts [format "gain_small_db = %.3f" $gain(small)]
puts [format "gain_large_db = %.3f" $gain(large)]
puts [format "gain_delta_db = %.3f" [expr {$gain(large) - $gain(small)}]]
