# Measurements on the sampled I and Q outputs of the chain

namespace eval measure {
    # Folder of this file, benches/lib
    variable home [file dirname [file normalize [info script]]]

    # Frame timing
    variable frame 5e-9

    # A sample at strobe time ts stands for the RF input over [ts - early, ts - late]
    variable early 7.21e-9
    variable late 1.90e-9

    # A sample counts only when the centre of that span is this far inside its segment
    variable margin 1.0e-9

    # Comparisons of times allow this much rounding
    variable epsilon 1e-15
}

# Wave file

proc measure::read_wave {path} {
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

    set columns [dict create]
    foreach name {time strb iout qout} {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "wave file $path has no column $name (header: $header)"
        }
        dict set columns $name $index
    }

    set wave [dict create time {} strb {} iout {} qout {}]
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
        dict for {name index} $columns {
            set value [lindex $fields $index]
            if {![IsFinite $value]} {
                error "wave file $path line $lineNumber: $name is not a number ($value)"
            }
            dict lappend wave $name [expr {double($value)}]
        }
        set time [lindex $fields [dict get $columns time]]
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

proc measure::IsFinite {value} {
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
            if {![IsFinite [set $name]]} {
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

    set high [tcl::mathfunc::max {*}$strobe]
    set low [tcl::mathfunc::min {*}$strobe]
    if {$high - $low <= 0} {
        error "strb does not toggle"
    }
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

# Samples to segments

proc measure::assign {samples segments} {
    variable frame
    variable early
    variable late
    variable margin
    variable epsilon

    # Strobe delay after the centre of the input a sample stands for
    set delay [expr {($early + $late) / 2}]

    set values [dict create]
    foreach segment $segments {
        set label [dict get $segment label]
        set start [dict get $segment start]
        set end [dict get $segment end]
        set found {}
        foreach sample $samples {
            set centre [expr {[lindex $sample 0] - $delay}]
            if {$centre >= $start + $margin - $epsilon && $centre <= $end - $margin + $epsilon} {
                lappend found $sample
            }
        }

        # One sample a frame at most. The last is kept because it has settled longest.
        set allowed [expr {max(1, int(round(($end - $start) / $frame)))}]
        if {![llength $found]} {
            error "segment $label ([Nanoseconds $start] to [Nanoseconds $end] ns) got no sample"
        }
        if {[llength $found] > $allowed} {
            error "segment $label got [llength $found] samples, at most $allowed fit at one a frame"
        }
        dict set values $label [lrange [lindex $found end] 1 2]
    }
    return $values
}

proc measure::Nanoseconds {seconds} {
    return [format %.4g [expr {$seconds * 1e9}]]
}

proc measure::segment_values {wavePath schedulePath} {
    set segments [read_schedule $schedulePath]
    return [assign [strobe_samples [read_wave $wavePath]] $segments]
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

proc measure::singular {r0 r90} {
    lassign $r0 a c
    lassign $r90 b d
    set sum [expr {$a * $a + $b * $b + $c * $c + $d * $d}]
    set determinant [expr {abs($a * $d - $b * $c)}]
    set upper [expr {sqrt($sum + 2 * $determinant)}]
    set lower [expr {sqrt(max(0.0, $sum - 2 * $determinant))}]
    return [list [expr {($upper + $lower) / 2.0}] [expr {($upper - $lower) / 2.0}]]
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

# Segments and sampled values of one chain bench run, for the post scripts
proc measure::bench_run {name} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    variable home
    set schedule [file join [file dirname $home] stim $name.sched]
    return [dict create segments [read_schedule $schedule] \
        values [segment_values [file join $::env(SIGNOFF_DIR) wave.txt] $schedule]]
}

proc measure::Value {values label} {
    if {![dict exists $values $label]} {
        error "no value for segment $label"
    }
    return [dict get $values $label]
}
