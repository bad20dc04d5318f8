# Measurements on the sampled I and Q outputs of the chain

namespace eval measure {
    # Folder of this file, benches/lib
    variable home [file dirname [file normalize [info script]]]

    # Frame timing
    variable frame 5e-9

    # Windows that one path sums into one output sample
    variable units 4

    # A kept sample's input span must lie this far inside its segment
    variable margin 0.5e-9

    # Comparisons of times allow this much rounding
    variable epsilon 1e-15

    # Columns of a chain bench's wave file
    variable columns {time strb iout qout p0 p90 p180 p270 evi evq}
}

# Wave file

proc measure::read_wave {path {names {}}} {
    variable columns
    if {![llength $names]} {
        set names $columns
    }
    set lines [ReadLines $path "wave file"]

    set header {}
    set lineNumber 0
    foreach line $lines {
        incr lineNumber
        if {[string trim $line] ne ""} {
            set header [regexp -all -inline {\S+} $line]
            break
        }
    }
    if {![llength $header]} {
        error "wave file $path is empty"
    }

    set found [dict create]
    set wave [dict create]
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "wave file $path has no column $name (header: $header)"
        }
        dict set found $name $index
        dict set wave $name {}
    }
    set width [llength $header]
    set previous -Inf
    foreach line [lrange $lines $lineNumber end] {
        incr lineNumber
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "wave file $path line $lineNumber has [llength $fields] fields, expected $width"
        }
        dict for {name index} $found {
            set value [lindex $fields $index]
            if {![is_finite $value]} {
                error "wave file $path line $lineNumber: $name is not a number ($value)"
            }
            dict lappend wave $name [expr {double($value)}]
        }
        set time [lindex $fields [dict get $found time]]
        if {$time < $previous} {
            error "wave file $path line $lineNumber: time runs backwards"
        }
        set previous $time
    }
    if {[llength [dict get $wave time]] < 2} {
        error "wave file $path has fewer than two rows"
    }
    return $wave
}

proc measure::is_finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    # string is double accepts nan and inf
    set text [string tolower $value]
    return [expr {![string match *nan* $text] && ![string match *inf* $text]}]
}

# Segment table

proc measure::read_schedule {path} {
    set lines [ReadLines $path schedule]

    set segments {}
    set labels [dict create]
    set lineNumber 0
    foreach line $lines {
        incr lineNumber
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $text]
        if {[llength $fields] != 8 || [lindex $fields 0] ne "segment"} {
            error "schedule $path line $lineNumber is not a segment line: $text"
        }
        lassign $fields - label role start end freq phase amp
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $label] || ![regexp {^[a-z]+$} $role]} {
            error "schedule $path line $lineNumber has a bad label or role"
        }
        foreach name {start end freq phase amp} {
            if {![is_finite [set $name]]} {
                error "schedule $path line $lineNumber: $name is not a number ([set $name])"
            }
        }
        if {$end <= $start || $freq < 0 || $amp < 0} {
            error "schedule $path line $lineNumber: segment $label has end <= start or a negative frequency or amplitude"
        }
        if {[dict exists $labels $label]} {
            error "schedule $path line $lineNumber: label $label appears twice"
        }
        dict set labels $label 1
        lappend segments [dict create label $label role $role \
            start [expr {double($start)}] end [expr {double($end)}] \
            freq [expr {double($freq)}] phase [expr {double($phase)}] amp [expr {double($amp)}]]
    }
    if {![llength $segments]} {
        error "schedule $path has no segments"
    }
    return $segments
}

# Strobe sampling

proc measure::strobe_samples {wave} {
    set times [dict get $wave time]
    set strobe [dict get $wave strb]
    set inPhase [dict get $wave iout]
    set quadrature [dict get $wave qout]

    lassign [Swing $strobe strb] low high
    set middle [expr {($high + $low) / 2.0}]

    set samples {}
    for {set k 1} {$k < [llength $times]} {incr k} {
        set before [lindex $strobe $k-1]
        set after [lindex $strobe $k]
        if {!($before < $middle && $after >= $middle)} {
            continue
        }
        set fraction [expr {($middle - $before) / ($after - $before)}]
        lappend samples [list \
            [Between [lindex $times $k-1] [lindex $times $k] $fraction] \
            [Between [lindex $inPhase $k-1] [lindex $inPhase $k] $fraction] \
            [Between [lindex $quadrature $k-1] [lindex $quadrature $k] $fraction]]
    }
    return $samples
}

proc measure::Between {a b fraction} {
    return [expr {$a + ($b - $a) * $fraction}]
}

# Least and largest value of a logic signal, which must toggle
proc measure::Swing {values name} {
    set high [tcl::mathfunc::max {*}$values]
    set low [tcl::mathfunc::min {*}$values]
    if {$high - $low <= 0} {
        error "$name does not toggle"
    }
    return [list $low $high]
}

# Logic signals: crossings of half the swing, interpolated between rows

proc measure::crossings {times values name} {
    lassign [Swing $values $name] low high
    set middle [expr {($high + $low) / 2.0}]

    set rises {}
    set falls {}
    for {set k 1} {$k < [llength $times]} {incr k} {
        set before [lindex $values $k-1]
        set after [lindex $values $k]
        if {($before < $middle) == ($after < $middle)} {
            continue
        }
        set time [Between [lindex $times $k-1] [lindex $times $k] \
            [expr {($middle - $before) / ($after - $before)}]]
        if {$after >= $middle} {
            lappend rises $time
        } else {
            lappend falls $time
        }
    }
    return [list $rises $falls]
}

# Complete high pulses as {rise fall}
proc measure::pulses {times values name} {
    lassign [crossings $times $values $name] rises falls
    set pulses {}
    set next 0
    foreach rise $rises {
        while {$next < [llength $falls] && [lindex $falls $next] <= $rise} {
            incr next
        }
        if {$next == [llength $falls]} {
            break
        }
        lappend pulses [list $rise [lindex $falls $next]]
    }
    return $pulses
}

# Input span of each strobed sample. The I sample holds the last four P0 and four P180 windows that
# ended before its readout pulse began, and the Q sample likewise with P90 and P270. A sample whose
# strobe lies in no readout pulse, or that follows fewer windows, gets no span and is dropped.
proc measure::sample_spans {wave samples} {
    set times [dict get $wave time]
    foreach name {p0 p90 p180 p270 evi evq} {
        set pulses($name) [pulses $times [dict get $wave $name] $name]
    }

    set spanned {}
    foreach sample $samples {
        set time [lindex $sample 0]
        set spanI [HeldSpan $pulses(evi) $pulses(p0) $pulses(p180) $time]
        set spanQ [HeldSpan $pulses(evq) $pulses(p90) $pulses(p270) $time]
        if {[llength $spanI] && [llength $spanQ]} {
            lappend spanned [list {*}$sample \
                [expr {min([lindex $spanI 0], [lindex $spanQ 0])}] \
                [expr {max([lindex $spanI 1], [lindex $spanQ 1])}]]
        }
    }
    return $spanned
}

proc measure::HeldSpan {reads first second time} {
    variable units
    set readStart {}
    foreach read $reads {
        lassign $read rise fall
        if {$rise <= $time && $time <= $fall} {
            set readStart $rise
            break
        }
    }
    if {$readStart eq ""} {
        return {}
    }

    set edges {}
    foreach windows [list $first $second] {
        set ended {}
        foreach window $windows {
            if {[lindex $window 1] <= $readStart} {
                lappend ended $window
            }
        }
        if {[llength $ended] < $units} {
            return {}
        }
        foreach window [lrange $ended end-[expr {$units - 1}] end] {
            lappend edges {*}$window
        }
    }
    return [list [tcl::mathfunc::min {*}$edges] [tcl::mathfunc::max {*}$edges]]
}

# Samples to segments: a sample counts for a segment when its whole input span lies the margin
# inside it. Samples are {time i q spanStart spanEnd}. The least distance from a kept span to its
# segment's edges goes into the variable named by marginName.

proc measure::fitting {samples segment} {
    variable margin
    variable epsilon
    set start [dict get $segment start]
    set end [dict get $segment end]
    set found {}
    foreach sample $samples {
        lassign $sample - - - spanStart spanEnd
        if {$spanStart >= $start + $margin - $epsilon && $spanEnd <= $end - $margin + $epsilon} {
            lappend found $sample
        }
    }
    return $found
}

proc measure::assign {samples segments {marginName ""}} {
    variable frame
    variable margin
    if {$marginName ne ""} {
        upvar 1 $marginName least
    }
    set least Inf

    set values [dict create]
    foreach segment $segments {
        set label [dict get $segment label]
        set start [dict get $segment start]
        set end [dict get $segment end]
        set found [fitting $samples $segment]

        # One sample a frame at most. The last is kept because it has settled longest.
        set allowed [expr {max(1, int(round(($end - $start) / $frame)))}]
        if {![llength $found]} {
            error "segment $label ([Nanoseconds $start] to [Nanoseconds $end] ns) got no sample whose input span lies [Nanoseconds $margin] ns inside it"
        }
        if {[llength $found] > $allowed} {
            error "segment $label got [llength $found] samples, at most $allowed fit at one a frame"
        }
        lassign [lindex $found end] - i q spanStart spanEnd
        dict set values $label [list $i $q]
        set least [expr {min($least, $spanStart - $start, $end - $spanEnd)}]
    }
    return $values
}

proc measure::Nanoseconds {seconds} {
    return [format %.4g [expr {$seconds * 1e9}]]
}

proc measure::segment_values {wavePath schedulePath {marginName ""}} {
    if {$marginName ne ""} {
        upvar 1 $marginName least
    }
    set segments [read_schedule $schedulePath]
    set wave [read_wave $wavePath]
    return [assign [sample_spans $wave [strobe_samples $wave]] $segments least]
}

# Figures on responses

proc measure::reversal {a b} {
    lassign $a iA qA
    lassign $b iB qB
    return [list [expr {($iA - $iB) / 2.0}] [expr {($qA - $qB) / 2.0}]]
}

proc measure::xtalk {r0 r90} {
    lassign $r0 i0 q0
    lassign $r90 i90 q90
    set powerI [expr {$i0 * $i0 + $i90 * $i90}]
    set powerQ [expr {$q0 * $q0 + $q90 * $q90}]
    if {$powerI <= 0 || $powerQ <= 0} {
        error "xtalk: I or Q has no response to either carrier phase"
    }
    return [expr {abs($i0 * $q0 + $i90 * $q90) / sqrt($powerI * $powerQ)}]
}

# Turn of the I + jQ response from carrier phase 0 to carrier phase 90, in degrees within (-180, 180]
proc measure::rotation_step {r0 r90} {
    lassign $r0 i0 q0
    lassign $r90 i90 q90
    if {hypot($i0, $q0) <= 0 || hypot($i90, $q90) <= 0} {
        error "rotation_step: no response to one carrier phase"
    }
    set step [expr {(atan2($q90, $i90) - atan2($q0, $i0)) * 180 / acos(-1)}]
    while {$step > 180} {
        set step [expr {$step - 360}]
    }
    while {$step <= -180} {
        set step [expr {$step + 360}]
    }
    return $step
}

proc measure::singular {r0 r90} {
    lassign $r0 a c
    lassign $r90 b d
    set sum [expr {$a * $a + $b * $b + $c * $c + $d * $d}]
    set determinant [expr {abs($a * $d - $b * $c)}]
    set upper [expr {sqrt($sum + 2 * $determinant)}]
    set lower [expr {sqrt(max(0.0, $sum - 2 * $determinant))}]
    return [list [expr {($upper + $lower) / 2.0}] [expr {($upper - $lower) / 2.0}]]
}

# Least-squares response I = a cos(phase) + b sin(phase), Q = c cos(phase) + d sin(phase) over
# points {phase_deg i q}, returned as the I and Q gains sqrt(a^2 + b^2) and sqrt(c^2 + d^2)
proc measure::channel_gains {points} {
    set pi [expr {acos(-1)}]
    lassign {0.0 0.0 0.0 0.0 0.0 0.0 0.0} cc cs ss ci si cq sq
    foreach point $points {
        lassign $point phase i q
        set c [expr {cos($phase * $pi / 180)}]
        set s [expr {sin($phase * $pi / 180)}]
        set cc [expr {$cc + $c * $c}]
        set cs [expr {$cs + $c * $s}]
        set ss [expr {$ss + $s * $s}]
        set ci [expr {$ci + $c * $i}]
        set si [expr {$si + $s * $i}]
        set cq [expr {$cq + $c * $q}]
        set sq [expr {$sq + $s * $q}]
    }
    set determinant [expr {$cc * $ss - $cs * $cs}]
    if {abs($determinant) < 1e-9 * max(1.0, $cc * $ss)} {
        error "channel_gains: the phases do not span two dimensions"
    }
    set a [expr {($ci * $ss - $si * $cs) / $determinant}]
    set b [expr {($si * $cc - $ci * $cs) / $determinant}]
    set c [expr {($cq * $ss - $sq * $cs) / $determinant}]
    set d [expr {($sq * $cc - $cq * $cs) / $determinant}]
    return [list [expr {hypot($a, $b)}] [expr {hypot($c, $d)}]]
}

proc measure::db {x} {
    if {![string is double -strict $x] || !($x > 0)} {
        error "db of a value that is not positive: $x"
    }
    return [expr {20 * log10($x)}]
}

# QPSK burst

proc measure::qpsk {values segments} {
    set pi [expr {acos(-1)}]

    # Offset from the quiet frames
    set quiet {}
    foreach segment $segments {
        if {[dict get $segment role] eq "quiet"} {
            lappend quiet [Value $values [dict get $segment label]]
        }
    }
    if {![llength $quiet]} {
        error "qpsk: the schedule has no quiet segment"
    }
    set offsetI 0.0
    set offsetQ 0.0
    foreach value $quiet {
        set offsetI [expr {$offsetI + [lindex $value 0] / double([llength $quiet])}]
        set offsetQ [expr {$offsetQ + [lindex $value 1] / double([llength $quiet])}]
    }

    # Rotation shown by the preamble: arg of sum y conj(sent)
    set sumRe 0.0
    set sumIm 0.0
    set preambles 0
    foreach segment $segments {
        if {[dict get $segment role] ne "preamble"} {
            continue
        }
        lassign [Value $values [dict get $segment label]] i q
        set y [list [expr {$i - $offsetI}] [expr {$q - $offsetQ}]]
        set angle [expr {[dict get $segment phase] * $pi / 180}]
        set sumRe [expr {$sumRe + [lindex $y 0] * cos($angle) + [lindex $y 1] * sin($angle)}]
        set sumIm [expr {$sumIm + [lindex $y 1] * cos($angle) - [lindex $y 0] * sin($angle)}]
        incr preambles
    }
    if {!$preambles} {
        error "qpsk: the schedule has no preamble segment"
    }
    set rotation [expr {atan2($sumIm, $sumRe)}]

    # Derotate and decide signs
    set errors 0
    set symbols 0
    set decoded {}
    foreach segment $segments {
        if {[dict get $segment role] ne "data" || ![dict exists $values [dict get $segment label]]} {
            continue
        }
        lassign [dict get $values [dict get $segment label]] i q
        set yI [expr {$i - $offsetI}]
        set yQ [expr {$q - $offsetQ}]
        set zI [expr {$yI * cos($rotation) + $yQ * sin($rotation)}]
        set zQ [expr {$yQ * cos($rotation) - $yI * sin($rotation)}]

        set angle [expr {[dict get $segment phase] * $pi / 180}]
        set sentI [expr {cos($angle)}]
        set sentQ [expr {sin($angle)}]
        if {abs($sentI) < 0.1 || abs($sentQ) < 0.1} {
            error "qpsk: data segment [dict get $segment label] is not a QPSK symbol"
        }
        if {!($zI * $sentI > 0)} {
            incr errors
        }
        if {!($zQ * $sentQ > 0)} {
            incr errors
        }
        incr symbols

        # Decided symbol as its phase, 45 135 225 or 315 degrees
        set decidedPhase [expr {$zQ > 0 ? ($zI > 0 ? 45 : 135) : ($zI > 0 ? 315 : 225)}]
        lappend decoded [dict get $segment label] $decidedPhase
    }

    return [dict create sign_errors $errors symbols $symbols decoded $decoded \
        offset_i $offsetI offset_q $offsetQ rotation_deg [expr {$rotation * 180 / $pi}]]
}

proc measure::ReadLines {path what} {
    if {![file readable $path]} {
        error "$what $path is missing or unreadable"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# Segments, kept values and every fitting sample of one chain bench run, for the post scripts
# (all: {i q} of every fitting sample; timed: {time i q}; wave: the columns named in extra as well)
proc measure::bench_run {name {extra {}}} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    variable home
    variable columns
    set schedulePath [file join [file dirname $home] stim $name.sched]
    set segments [read_schedule $schedulePath]
    set wave [read_wave [file join $::env(SIGNOFF_DIR) wave.txt] [concat $columns $extra]]
    set samples [sample_spans $wave [strobe_samples $wave]]
    set values [assign $samples $segments least]
    set all [dict create]
    set timed [dict create]
    foreach segment $segments {
        set label [dict get $segment label]
        set found [fitting $samples $segment]
        dict set all $label [lmap sample $found {lrange $sample 1 2}]
        dict set timed $label [lmap sample $found {lrange $sample 0 2}]
    }
    return [dict create segments $segments values $values all $all timed $timed margin $least wave $wave]
}

proc measure::Value {values label} {
    if {![dict exists $values $label]} {
        error "no value for segment $label"
    }
    return [dict get $values $label]
}

# Timing of the array's control lines

# Widths of the complete high pulses that rise after start, as {least largest}
proc measure::pulse_widths {times values name {start 0.0}} {
    set widths {}
    foreach pulse [pulses $times $values $name] {
        lassign $pulse rise fall
        if {$rise >= $start} {
            lappend widths [expr {$fall - $rise}]
        }
    }
    if {![llength $widths]} {
        error "$name has no complete pulse after [Nanoseconds $start] ns"
    }
    return [list [tcl::mathfunc::min {*}$widths] [tcl::mathfunc::max {*}$widths]]
}

# Least gap from each edge in fromEdges to the edge of toEdges nearest to it, which must lie within
# bound either side and after it. Pairing by the nearest edge keeps an edge of the next frame from
# standing in for a late one, which would read as a long gap where the real one is negative.
proc measure::least_gap {fromEdges toEdges bound name} {
    if {![llength $fromEdges]} {
        error "$name: no edge to measure from"
    }
    set least Inf
    foreach from $fromEdges {
        set nearest {}
        foreach to $toEdges {
            set gap [expr {$to - $from}]
            if {abs($gap) <= $bound && ($nearest eq "" || abs($gap) < abs($nearest))} {
                set nearest $gap
            }
        }
        if {$nearest eq ""} {
            error "$name: no edge within [Nanoseconds $bound] ns of the edge at [Nanoseconds $from] ns"
        }
        if {$nearest < 0} {
            error "$name: negative gap of [Nanoseconds $nearest] ns at [Nanoseconds $from] ns"
        }
        set least [expr {min($least, $nearest)}]
    }
    return $least
}

# Starts of the windows (rises of phase) that fall inside a high pulse of select, after start
proc measure::selected_windows {times phase select name {start 0.0}} {
    set windows [pulses $times $phase $name]
    set starts {}
    foreach chosen [pulses $times $select $name] {
        lassign $chosen on off
        foreach window $windows {
            set rise [lindex $window 0]
            if {$rise >= $start && $rise > $on && $rise < $off} {
                lappend starts $rise
            }
        }
    }
    return $starts
}

# Times where values first reach fraction of the way from low to high on each rise, interpolated
proc measure::settled_rises {times values fraction name} {
    lassign [Swing $values $name] low high
    set level [expr {$low + $fraction * ($high - $low)}]
    set rises {}
    for {set k 1} {$k < [llength $times]} {incr k} {
        set before [lindex $values $k-1]
        set after [lindex $values $k]
        if {$before < $level && $after >= $level} {
            lappend rises [Between [lindex $times $k-1] [lindex $times $k] \
                [expr {($level - $before) / ($after - $before)}]]
        }
    }
    return $rises
}

# Settling at the strobe: for each strobe time, the output there less its value at the first reset
# edge that follows within bound, the last moment that the shared sample is read. Returns the largest
# distance.
proc measure::settling_error {times output strobeTimes resetRises bound name} {
    if {![llength $strobeTimes]} {
        error "$name: no strobe to measure at"
    }
    set largest 0.0
    foreach strobe $strobeTimes {
        set end {}
        foreach rise $resetRises {
            if {$rise > $strobe && $rise - $strobe <= $bound} {
                set end $rise
                break
            }
        }
        if {$end eq ""} {
            error "$name: no reset within [Nanoseconds $bound] ns after the strobe at [Nanoseconds $strobe] ns"
        }
        set distance [expr {abs([ValueAt $times $output $strobe] - [ValueAt $times $output $end])}]
        set largest [expr {max($largest, $distance)}]
    }
    return $largest
}

# Value of a sampled signal at time, interpolated between rows
proc measure::ValueAt {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time [Nanoseconds $time] ns lies outside the record"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    if {$t1 == $t0} {
        return [lindex $values $high]
    }
    return [Between [lindex $values $low] [lindex $values $high] [expr {($time - $t0) / ($t1 - $t0)}]]
}

# Bank of each strobed sample: A where bankA (the bank's readout line) is high at the strobe
proc measure::sample_banks {times bankA samples name} {
    lassign [Swing $bankA $name] low high
    set middle [expr {($high + $low) / 2.0}]
    set banks {}
    foreach sample $samples {
        lappend banks [expr {[ValueAt $times $bankA [lindex $sample 0]] >= $middle ? "A" : "B"}]
    }
    return $banks
}
