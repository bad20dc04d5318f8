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
    set wave [measure::read_wave $path {time strb iout qout}]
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
    measure::read_wave [synth::write garbled.txt "time strb iout qout\n0 0 0 0\n1e-9 1 0.1x 0\n"] {time strb iout qout}
} -returnCodes error -match glob -result {*iout is not a number*}

test read_wave-nan {nan fails} -body {
    measure::read_wave [synth::write nan.txt "time strb iout qout\n0 0 0 0\n1e-9 1 0 nan\n"] {time strb iout qout}
} -returnCodes error -match glob -result {*qout is not a number*}

test read_wave-short-row {a short row fails} -body {
    measure::read_wave [synth::write short.txt "time strb iout qout\n0 0 0 0\n1e-9 1 0\n"] {time strb iout qout}
} -returnCodes error -match glob -result {*3 fields*}

test read_wave-empty {a header without rows fails} -body {
    measure::read_wave [synth::write empty.txt "time strb iout qout\n"] {time strb iout qout}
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
    set samples [measure::strobe_samples [measure::read_wave $path {time strb iout qout}]]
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
    set samples [measure::strobe_samples [measure::read_wave $path {time strb iout qout}]]
    list [llength $samples] [near [lindex $samples 1 0] 8e-9 1e-15]
} -result {2 1}

test strobe-interpolation {strobe time and outputs are interpolated between rows} -body {
    set path [synth::write ramp.txt "time strb iout qout\n0 0 0 1\n1e-9 0.2 1 2\n2e-9 1.0 3 4\n3e-9 0 0 0\n"]
    set sample [lindex [measure::strobe_samples [measure::read_wave $path {time strb iout qout}]] 0]
    list [near [lindex $sample 0] 1.375e-9 1e-18] [near [lindex $sample 1] 1.75] [near [lindex $sample 2] 2.75]
} -result {1 1 1}

test strobe-flat {a strobe that never toggles fails} -body {
    measure::strobe_samples [measure::read_wave [synth::write flat.txt "time strb iout qout\n0 1 0 0\n1e-9 1 0 0\n"] {time strb iout qout}]
} -returnCodes error -match glob -result {*does not toggle*}

test read_wave-timing-columns {a chain wave without its phase columns fails} -body {
    measure::read_wave [synth::wave no_phases.txt {{3e-9 0.25 -0.5} {8e-9 0.75 0.125}}]
} -returnCodes error -match glob -result {*no column p0*}

# Input spans

set first 7.0e-9
set timing [synth::timing $first 40e-9]

test pulses-known {rise and fall of the first P0 and P180 windows} -body {
    set wave [measure::read_wave [synth::timed_wave pulses.txt $timing {}]]
    set p0 [measure::pulses [dict get $wave time] [dict get $wave p0] p0]
    set p180 [measure::pulses [dict get $wave time] [dict get $wave p180] p180]
    list [near [lindex $p0 0 0] 7.0e-9 1e-15] [near [lindex $p0 0 1] 7.625e-9 1e-15] \
        [near [lindex $p180 0 0] 7.625e-9 1e-15] [near [lindex $p180 0 1] 8.25e-9 1e-15]
} -result {1 1 1 1}

test pulses-open {a pulse still high at the end of the record is left out} -body {
    set wave [measure::read_wave [synth::write open.txt "time strb iout qout p0 p90 p180 p270 evi evq\n0 0 0 0 0 0 0 0 0 0\n1e-9 0 0 0 1 0 0 0 0 0\n2e-9 0 0 0 0 0 0 0 0 0\n3e-9 0 0 0 1 0 0 0 0 0\n"]]
    llength [measure::pulses [dict get $wave time] [dict get $wave p0] p0]
} -result 1

test spans-known {the I and Q windows held at each strobe, 4.25 periods in all} -body {
    set wave [measure::read_wave [synth::timed_wave spans.txt $timing {}]]
    set spans [measure::sample_spans $wave [measure::strobe_samples $wave]]
    set result [llength $spans]
    lassign [synth::span $first 1] a b
    lappend result [near [lindex $spans 0 3] $a 1e-15] [near [lindex $spans 0 4] $b 1e-15] \
        [near [expr {[lindex $spans 0 4] - [lindex $spans 0 3]}] 5.3125e-9 1e-15]
} -result {5 1 1 1}

test spans-read-order {a Q readout that starts a period early holds the Q windows a period earlier} -body {
    set moved [dict replace $timing evq [lmap pulse [dict get $timing evq] {
        list [expr {[lindex $pulse 0] - 1.25e-9}] [expr {[lindex $pulse 1] - 1.25e-9}]
    }]]
    set wave [measure::read_wave [synth::timed_wave order.txt $moved {}]]
    set spans [measure::sample_spans $wave [measure::strobe_samples $wave]]
    lassign [synth::span $first 1] a b
    list [near [lindex $spans 0 3] [expr {$a - 0.9375e-9}] 1e-15] [near [lindex $spans 0 4] [expr {$b - 0.3125e-9}] 1e-15]
} -result {1 1}

test spans-no-readout {a strobe outside every readout pulse gives no sample} -body {
    set short [dict replace $timing evi [lmap pulse [dict get $timing evi] {
        list [lindex $pulse 0] [expr {[lindex $pulse 0] + 1e-9}]
    }]]
    set wave [measure::read_wave [synth::timed_wave none.txt $short {}]]
    llength [measure::sample_spans $wave [measure::strobe_samples $wave]]
} -result 0

test spans-flat-phase {a phase that never toggles fails} -body {
    set wave [measure::read_wave [synth::timed_wave flat_phase.txt [dict replace $timing p270 {}] {}]]
    measure::sample_spans $wave [measure::strobe_samples $wave]
} -returnCodes error -match glob -result {*p270 does not toggle*}

# Samples to segments

set pair [synth::segments {{a tone 2 2.4e9 0 1} {b tone 2 2.4e9 0 1}}]
set nudge 10e-12

# Sample with its input span from a to b, in ns
proc spanned {a b i q} {
    return [list [expr {($b + 2) * 1e-9}] $i $q [expr {$a * 1e-9}] [expr {$b * 1e-9}]]
}

test assign-inside {a span inside each segment lands there, spans across the edge in none} -body {
    measure::assign [list [spanned 18 23 9 9] [spanned 22.5 27.8 1 2] [spanned 27.5 32.8 5 5] \
        [spanned 32.5 37.8 3 4] [spanned 37.5 42.8 7 7]] $pair
} -result {a {1 2} b {3 4}}

test assign-edges {a span may end exactly the margin from either edge} -body {
    set least {}
    list [measure::assign [list [spanned 20.5 25.8 1 0]] [lrange $pair 0 0] least] [near $least 0.5e-9 1e-15] \
        [measure::assign [list [spanned 24.7 29.5 2 0]] [lrange $pair 0 0]]
} -result {{a {1 0}} 1 {a {2 0}}}

test assign-early {a span that starts less than the margin after the segment start is not taken} -body {
    measure::assign [list [spanned [expr {20.5 - $nudge * 1e9}] 25.8 1 0]] [lrange $pair 0 0]
} -returnCodes error -match glob -result {*a * got no sample*}

test assign-late {a span that ends less than the margin before the segment end is not taken} -body {
    measure::assign [list [spanned 24.7 [expr {29.5 + $nudge * 1e9}] 1 0]] [lrange $pair 0 0]
} -returnCodes error -match glob -result {*a * got no sample*}

test assign-across {a span across the edge between two segments is taken by neither} -body {
    measure::assign [list [spanned 27 32.3 1 0]] $pair
} -returnCodes error -match glob -result {*a * got no sample*}

test assign-margin-order {the least margin is the smaller of the start and end distances, in both orders} -body {
    set one {}
    set two {}
    measure::assign [list [spanned 21 26.3 1 0]] [lrange $pair 0 0] one
    measure::assign [list [spanned 23.2 28.5 1 0]] [lrange $pair 0 0] two
    list [near $one 1.0e-9 1e-15] [near $two 1.5e-9 1e-15]
} -result {1 1}

test assign-two-fit {a segment keeps the later of two spans that fit} -body {
    measure::assign [list [spanned 20.6 23 1 0] [spanned 25 29.4 2 0]] [lrange $pair 0 0]
} -result {a {2 0}}

test assign-too-many {more samples than frames allow fails} -body {
    measure::assign [list [spanned 21 22 1 0] [spanned 23 24 2 0] [spanned 25 26 3 0]] [lrange $pair 0 0]
} -returnCodes error -match glob -result {*3 samples*}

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

test rotation-step-known {a quarter turn at any rotation, and minus a quarter turn when Q is mirrored} -body {
    set result {}
    foreach rotation {30 170 -100} {
        set r0 [list [expr {cos([radians $rotation])}] [expr {sin([radians $rotation])}]]
        set r90 [list [expr {2 * cos([radians [expr {$rotation + 90}]])}] [expr {2 * sin([radians [expr {$rotation + 90}]])}]]
        lappend result [format %.3f [measure::rotation_step $r0 $r90]]
        lappend result [format %.3f [measure::rotation_step [list [lindex $r0 0] [expr {-[lindex $r0 1]}]] \
            [list [lindex $r90 0] [expr {-[lindex $r90 1]}]]]]
    }
    set result
} -result {90.000 -90.000 90.000 -90.000 90.000 -90.000}

test rotation-step-zero {no response to one phase fails} -body {
    measure::rotation_step {0 0} {1 0}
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

test channel-gains-known {gains 4 and 3 with a rotation and a quadrature error, in both orders} -body {
    set result {}
    foreach gains {{4.0 3.0} {3.0 4.0}} {
        lassign $gains gI gQ
        set points {}
        foreach phase {45 135 225 315 45 315} {
            set angle [radians [expr {$phase + 30}]]
            lappend points [list $phase [expr {$gI * cos($angle)}] [expr {$gQ * sin($angle + [radians 10])}]]
        }
        lassign [measure::channel_gains $points] a b
        lappend result [near $a $gI 1e-9] [near $b $gQ 1e-9]
    }
    set result
} -result {1 1 1 1}

test channel-gains-one-phase {points at one phase and its opposite fail} -body {
    measure::channel_gains {{45 1 1} {225 -1 -1} {45 1 1}}
} -returnCodes error -match glob -result {*do not span*}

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

set tones [measure::read_schedule [file join $root benches stim tones.sched]]

test segment-values-chain {a synthetic chain run reads back the response of each segment} -body {
    set wave [synth::chain chain.txt $tones [list synth::response {default {2.0 2.0}} 0 0 {0 0} 0]]
    set values [measure::segment_values $wave [file join $root benches stim tones.sched]]
    set result [dict size $values]
    set segment [lindex $tones 2]
    lappend result [near [lindex [dict get $values [dict get $segment label]] 0] \
        [expr {2.0 * [dict get $segment amp] * cos([radians [dict get $segment phase]])}] 1e-9]
} -result {12 1}

test segment-values-shift {timing 1.5 ns early or late still reads every segment, 1.9 ns does not} -body {
    set result {}
    set centre [synth::centred $tones 2]
    foreach shift {1.5e-9 -1.5e-9 1.9e-9 -1.9e-9} {
        set response [list synth::response {default {2.0 2.0}} 30 0 {0.01 -0.02} 0]
        set wave [synth::chain shift.txt $tones $response [expr {$centre + $shift}]]
        if {[catch {measure::segment_values $wave [file join $root benches stim tones.sched]} values]} {
            lappend result [string match {*got no sample*} $values]
            continue
        }
        set right 0
        foreach segment $tones {
            lassign [{*}$response $segment] i q
            lassign [dict get $values [dict get $segment label]] gotI gotQ
            if {[near $gotI $i 1e-9] && [near $gotQ $q 1e-9]} {
                incr right
            }
        }
        lappend result $right
    }
    set result
} -result {12 12 1 1}

synth::cleanup
cleanupTests
