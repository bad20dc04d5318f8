# Tests of benches/lib/measure.tcl

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root tests cases synth.tcl]

set pi [expr {acos(-1)}]
proc near {a b {tolerance 1e-9}} {
    return [expr {abs($a - $b) <= $tolerance}]
}
proc radians {degrees} {
    return [expr {$degrees * acos(-1) / 180}]
}

# Wave file

test read_wave-columns {columns are found by name, extra columns ignored} -body {
    set path [synth::wave reordered.txt {{3e-9 0.25 -0.5} {8e-9 0.75 0.125}} {qout extra time iout strb}]
    set wave [measure::read_wave $path]
    list [llength [dict get $wave time]] [lindex [dict get $wave iout] 0] [lindex [dict get $wave qout] end] \
        [tcl::mathfunc::max {*}[dict get $wave strb]]
} -result {9 0.25 0.125 1.2}

test read_wave-missing-file {a missing file fails} -body {
    measure::read_wave [file join [synth::folder] absent.txt]
} -returnCodes error -match glob -result {*missing*}

test read_wave-missing-column {a missing qout column fails} -body {
    measure::read_wave [synth::write no_qout.txt "time strb iout\n0 0 0\n1e-9 1 0\n"]
} -returnCodes error -match glob -result {*no column qout*}

test read_wave-garbled {a garbled number fails} -body {
    measure::read_wave [synth::write garbled.txt "time strb iout qout\n0 0 0 0\n1e-9 1 0.1x 0\n"]
} -returnCodes error -match glob -result {*iout is not a number*}

test read_wave-nan {nan fails} -body {
    measure::read_wave [synth::write nan.txt "time strb iout qout\n0 0 0 0\n1e-9 1 0 nan\n"]
} -returnCodes error -match glob -result {*qout is not a number*}

test read_wave-short-row {a short row fails} -body {
    measure::read_wave [synth::write short.txt "time strb iout qout\n0 0 0 0\n1e-9 1 0\n"]
} -returnCodes error -match glob -result {*3 fields*}

test read_wave-empty {a header without rows fails} -body {
    measure::read_wave [synth::write empty.txt "time strb iout qout\n"]
} -returnCodes error -match glob -result {*fewer than two rows*}

# Segment table

test read_schedule-good {fields are parsed, comments skipped} -body {
    set path [synth::write good.sched "# header\n\nsegment pre_0 preamble 3e-08 3.5e-08 2.4e9 45 0.025\n  # note\nsegment data_0 data 3.5e-08 4e-08 2.4e9 315 0.025\n"]
    set segments [measure::read_schedule $path]
    list [llength $segments] [dict get [lindex $segments 1] label] [dict get [lindex $segments 1] role] \
        [dict get [lindex $segments 0] end] [dict get [lindex $segments 1] phase]
} -result {2 data_0 data 3.5e-8 315.0}

test read_schedule-missing-file {a missing schedule fails} -body {
    measure::read_schedule [file join [synth::folder] absent.sched]
} -returnCodes error -match glob -result {*missing*}

test read_schedule-garbled {a garbled number fails} -body {
    measure::read_schedule [synth::write garbled.sched "segment pre_0 preamble 3e-08 3.5e-O8 2.4e9 45 0.025\n"]
} -returnCodes error -match glob -result {*end is not a number*}

test read_schedule-fields {a line with a field missing fails} -body {
    measure::read_schedule [synth::write fields.sched "segment pre_0 preamble 3e-08 3.5e-08 2.4e9 45\n"]
} -returnCodes error -match glob -result {*not a segment line*}

test read_schedule-twice {a label used twice fails} -body {
    measure::read_schedule [synth::write twice.sched "segment a tone 0 1e-9 1e9 0 1\nsegment a tone 1e-9 2e-9 1e9 0 1\n"]
} -returnCodes error -match glob -result {*twice*}

test read_schedule-order {end before start fails} -body {
    measure::read_schedule [synth::write order.sched "segment a tone 2e-9 1e-9 1e9 0 1\n"]
} -returnCodes error -match glob -result {*end <= start*}

test read_schedule-empty {a schedule of comments only fails} -body {
    measure::read_schedule [synth::write empty.sched "# nothing\n"]
} -returnCodes error -match glob -result {*no segments*}

# Strobe sampling

test strobe-rising {samples sit on rising edges, values read there} -body {
    set path [synth::wave edges.txt {{3e-9 0.1 -0.1} {8e-9 0.3 -0.3} {13e-9 0.5 -0.5}}]
    set samples [measure::strobe_samples [measure::read_wave $path]]
    set result [llength $samples]
    foreach sample $samples expected {{3e-9 0.1 -0.1} {8e-9 0.3 -0.3} {13e-9 0.5 -0.5}} {
        foreach got $sample want $expected {
            lappend result [near $got $want 1e-15]
        }
    }
    set result
} -result {3 1 1 1 1 1 1 1 1 1}

test strobe-level {the threshold is half the swing, not a fixed level} -body {
    set path [synth::wave level.txt {{3e-9 0.1 -0.1} {8e-9 0.3 -0.3}} {time strb iout qout} 0.2]
    set samples [measure::strobe_samples [measure::read_wave $path]]
    list [llength $samples] [near [lindex $samples 1 0] 8e-9 1e-15]
} -result {2 1}

test strobe-interpolation {strobe time and outputs are interpolated between rows} -body {
    set path [synth::write ramp.txt "time strb iout qout\n0 0 0 1\n1e-9 0.2 1 2\n2e-9 1.0 3 4\n3e-9 0 0 0\n"]
    set sample [lindex [measure::strobe_samples [measure::read_wave $path]] 0]
    list [near [lindex $sample 0] 1.375e-9 1e-18] [near [lindex $sample 1] 1.75] [near [lindex $sample 2] 2.75]
} -result {1 1 1}

test strobe-flat {a strobe that never toggles fails} -body {
    measure::strobe_samples [measure::read_wave [synth::write flat.txt "time strb iout qout\n0 1 0 0\n1e-9 1 0 0\n"]]
} -returnCodes error -match glob -result {*does not toggle*}

# Samples to segments

set frames [synth::segments {{a tone 1 2.4e9 0 1} {b tone 1 2.4e9 0 1} {c tone 1 2.4e9 0 1}}]
lassign [synth::window [lindex $frames 0]] earliest latest
set middle [expr {($earliest + $latest) / 2}]
set nudge 10e-12

# Sample taken a number of frames after the mid-window strobe of segment a
proc sample {frames i q} {
    return [list [expr {$::middle + $frames * $measure::frame}] $i $q]
}

test assign-one-frame {a sample centred in each segment lands there, earlier and later ones in none} -body {
    measure::assign [list [sample -1 9 9] [sample 0 1 2] [sample 1 3 4] [sample 2 5 6] [sample 3 7 8]] $frames
} -result {a {1 2} b {3 4} c {5 6}}

test assign-edges {the input centre may lie exactly the margin from either segment edge} -body {
    list [measure::assign [list [list $earliest 1 0]] [lrange $frames 0 0]] \
        [measure::assign [list [list $latest 2 0]] [lrange $frames 0 0]]
} -result {{a {1 0}} {a {2 0}}}

test assign-early {a sample centred less than the margin after the segment start is not taken} -body {
    measure::assign [list [list [expr {$earliest - $nudge}] 1 0]] [lrange $frames 0 0]
} -returnCodes error -match glob -result {*a * got no sample*}

test assign-late {a sample centred less than the margin before the segment end is not taken} -body {
    measure::assign [list [list [expr {$latest + $nudge}] 1 0]] [lrange $frames 0 0]
} -returnCodes error -match glob -result {*a * got no sample*}

test assign-boundary {a sample centred on the edge between two segments is taken by neither} -body {
    set boundary [expr {$middle + $measure::frame / 2}]
    measure::assign [list [sample 0 1 0] [list $boundary 2 0] [sample 1 3 0]] [lrange $frames 0 1]
} -result {a {1 0} b {3 0}}

test assign-two-frames {a two-frame segment keeps the later of two samples} -body {
    measure::assign [list [sample 0 1 0] [sample 1 2 0]] [synth::segments {{long tone 2 2.4e9 0 1}}]
} -result {long {2 0}}

test assign-too-many {more samples than frames allow fails} -body {
    measure::assign [list [sample 0 1 0] [sample 0.5 2 0] [sample 1 3 0]] [synth::segments {{long tone 2 2.4e9 0 1}}]
} -returnCodes error -match glob -result {*3 samples*}

test assign-too-many-one-frame {two samples in a one-frame segment fail} -body {
    measure::assign [list [list $earliest 1 0] [list $latest 2 0]] [lrange $frames 0 0]
} -returnCodes error -match glob -result {*2 samples*}

# Figures on responses

test reversal-known {half the difference, first minus second} -body {
    measure::reversal {0.3 -0.1} {-0.1 0.5}
} -result {0.2 -0.3}

proc quadrature {gainI gainQ rotation error phase} {
    set angle [radians [expr {$phase + $rotation}]]
    return [list [expr {$gainI * cos($angle)}] [expr {$gainQ * sin($angle + [radians $error])}]]
}

test xtalk-rotations {sin(e) at every rotation, where the plain cosine reads zero at 39.6} -body {
    set result {}
    foreach rotation {0 39.6 90 200 -75} {
        set r0 [quadrature 1 1 $rotation 10.8 0]
        set r90 [quadrature 1 1 $rotation 10.8 90]
        lappend result [near [measure::xtalk $r0 $r90] [expr {sin([radians 10.8])}] 1e-12]
    }
    set r0 [quadrature 1 1 39.6 10.8 0]
    set r90 [quadrature 1 1 39.6 10.8 90]
    lappend result [near [expr {[lindex $r0 0] * [lindex $r90 0] + [lindex $r0 1] * [lindex $r90 1]}] 0 1e-12]
} -result {1 1 1 1 1 1}

test xtalk-gains {unequal I and Q gains and a negative error leave |sin(e)|} -body {
    set r0 [quadrature 2.0 0.25 123 -4 0]
    set r90 [quadrature 2.0 0.25 123 -4 90]
    near [measure::xtalk $r0 $r90] [expr {sin([radians 4])}] 1e-12
} -result 1

test xtalk-zero {no Q response fails} -body {
    measure::xtalk {1 0} {0.5 0}
} -returnCodes error -match glob -result {*no response*}

test singular-orders {the larger value comes first in both orders} -body {
    list [measure::singular {3 0} {0 1}] [measure::singular {1 0} {0 3}] [measure::singular {0 -1} {3 0}]
} -result {{3.0 1.0} {3.0 1.0} {3.0 1.0}}

test singular-known {a full matrix} -body {
    lassign [measure::singular {1 3} {2 4}] large small
    list [near $large 5.4649857042 1e-9] [near $small 0.3659661906 1e-9]
} -result {1 1}

test singular-rank {a singular matrix has a zero smallest value} -body {
    lassign [measure::singular {1 2} {2 4}] large small
    list [near $large 5.0 1e-12] [near $small 0 1e-7]
} -result {1 1}

test db-known {20 log10} -body {
    list [measure::db 10] [near [measure::db 0.5] -6.0205999133 1e-9]
} -result {20.0 1}

test db-zero {zero fails} -body {
    measure::db 0
} -returnCodes error -match glob -result {*not positive*}

test db-negative {a negative value fails} -body {
    measure::db -1
} -returnCodes error -match glob -result {*not positive*}

# QPSK burst

set burst [measure::read_schedule [file join $root benches stim qpsk.sched]]

proc burst_values {gain rotation offset mirror} {
    set values [dict create]
    foreach segment $::burst {
        dict set values [dict get $segment label] \
            [synth::response [list default [list $gain $gain]] $rotation 0 $offset $mirror $segment]
    }
    return $values
}

test qpsk-rotation {a 70 degree rotation and an offset are removed} -body {
    set result [measure::qpsk [burst_values 4.0 70 {0.01 -0.02} 0] $burst]
    list [dict get $result sign_errors] [dict get $result symbols] \
        [near [dict get $result rotation_deg] 70 1e-9] \
        [near [dict get $result offset_i] 0.01 1e-12] [near [dict get $result offset_q] -0.02 1e-12]
} -result {0 16 1 1 1}

test qpsk-decoded {the decided phases equal the sent ones, and a mirror turns 45 into 315} -body {
    set sent {}
    foreach segment $burst {
        if {[dict get $segment role] eq "data"} {
            lappend sent [dict get $segment label] [expr {int([dict get $segment phase])}]
        }
    }
    set clean [dict get [measure::qpsk [burst_values 4.0 -35 {0.003 0} 0] $burst] decoded]
    set mirrored [dict get [measure::qpsk [burst_values 4.0 0 {0 0} 1] $burst] decoded]
    set first [lindex $sent 1]
    list [expr {$clean eq $sent}] $first [dict get $mirrored [lindex $sent 0]]
} -result {1 45 315}

test qpsk-large-rotation {a rotation of -160 degrees is removed too} -body {
    set result [measure::qpsk [burst_values 0.5 -160 {0 0} 0] $burst]
    list [dict get $result sign_errors] [near [dict get $result rotation_deg] -160 1e-9]
} -result {0 1}

test qpsk-mirror {a mirrored constellation gives errors at any rotation} -body {
    set result {}
    foreach rotation {0 30 90 135 -100} {
        lappend result [expr {[dict get [measure::qpsk [burst_values 4.0 $rotation {0 0} 1] $burst] sign_errors] > 0}]
    }
    set result
} -result {1 1 1 1 1}

test qpsk-one-symbol {one Q sign flipped gives exactly one error, a whole symbol two} -body {
    set values [burst_values 4.0 0 {0 0} 0]
    lassign [dict get $values data_3] i q
    dict set values data_3 [list $i [expr {-$q}]]
    set one [dict get [measure::qpsk $values $burst] sign_errors]
    dict set values data_3 [list [expr {-$i}] [expr {-$q}]]
    list $one [dict get [measure::qpsk $values $burst] sign_errors]
} -result {1 2}

test qpsk-no-quiet {a burst without quiet frames fails} -body {
    measure::qpsk [burst_values 4.0 0 {0 0} 0] [lrange $burst 2 end]
} -returnCodes error -match glob -result {*no quiet*}

test qpsk-missing-value {a preamble without a value fails} -body {
    set values [burst_values 4.0 0 {0 0} 0]
    measure::qpsk [dict remove $values pre_1] $burst
} -returnCodes error -match glob -result {*pre_1*}

# Wave and schedule together

test segment-values-chain {a synthetic chain run reads back the response of each segment} -body {
    set wave [synth::chain chain.txt $burst [list synth::response {default {2.0 2.0}} 0 0 {0 0} 0]]
    set values [measure::segment_values $wave [file join $root benches stim qpsk.sched]]
    set result [dict size $values]
    lappend result [near [lindex [dict get $values pre_1] 0] [expr {-2.0 * [dict get [lindex $burst 3] amp] * cos([radians 45])}] 1e-9]
    lappend result [near [lindex [dict get $values quiet_0] 1] 0 1e-12]
} -result {20 1 1}

test segment-values-late {strobes later than the margin allows leave segments without a sample} -body {
    set shift [expr {$measure::frame / 2 - $measure::margin + 0.1e-9}]
    set wave [synth::chain late.txt $burst [list synth::response {default {2.0 2.0}} 0 0 {0 0} 0] \
        [expr {[synth::phase $burst] + $shift}]]
    measure::segment_values $wave [file join $root benches stim qpsk.sched]
} -returnCodes error -match glob -result {*got no sample*}

test segment-values-strobe-delay {strobes 0.5 ns later or earlier still read every QPSK segment} -body {
    set result {}
    foreach shift {0.5e-9 -0.5e-9} {
        set response [list synth::response {default {2.0 2.0}} 30 0 {0.01 -0.02} 0]
        # the same strobe train, wrapped into the first frame so the wave starts at t >= 0
        set phase [expr {fmod([synth::phase $burst] + $shift + $measure::frame, $measure::frame)}]
        set wave [synth::chain delay.txt $burst $response $phase]
        set values [measure::segment_values $wave [file join $root benches stim qpsk.sched]]
        set right 0
        foreach segment $burst {
            lassign [{*}$response $segment] i q
            lassign [dict get $values [dict get $segment label]] gotI gotQ
            if {[near $gotI $i 1e-9] && [near $gotQ $q 1e-9]} {
                incr right
            }
        }
        lappend result [dict size $values] $right
    }
    set result
} -result {20 20 20 20}

synth::cleanup
cleanupTests
