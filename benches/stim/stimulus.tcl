# RF stimulus for the chain benches: writes NAME.inc and NAME.sched beside this script

set first_start 6.65e-9

source [file join [file dirname [info script]] .. lib measure.tcl]

set here [file dirname [file normalize [info script]]]
set generator benches/stim/stimulus.tcl

# Source and load
set load_ohm 100.0
set ramp 20e-12
set tail 3e-9
set fc 2.4e9

proc amplitude {dbm} {
    global load_ohm
    return [expr {sqrt(2 * 1e-3 * pow(10, $dbm / 10.0) * $load_ohm)}]
}

# Segment lists: label role frames freq phase amplitude

proc qpsk_segments {} {
    global fc
    set amp [amplitude -25]
    set pattern {45 225 135 315 315 45 225 135 45 45 315 225 135 135 225 315}

    # The quiet and preamble segments keep a sample from each bank, for the banks' offsets and gains
    set list [list [list quiet_0 quiet 3 $fc 0 0]]
    foreach label {pre_0 pre_1} phase {45 135} {
        lappend list [list $label preamble 3 $fc $phase $amp]
    }
    set index 0
    foreach phase $pattern {
        lappend list [list data_$index data 2 $fc $phase $amp]
        incr index
    }
    return $list
}

proc tones_segments {} {
    global fc
    set amp [amplitude -25]
    set list {}
    foreach prefix {fc f2g6 f3g2} freq [list $fc 2.6e9 3.2e9] {
        foreach phase {0 180 90 270} {
            lappend list [list ${prefix}_$phase tone 2 $freq $phase $amp]
        }
    }
    return $list
}

# The drawn array's own run: the wanted and 3.2 GHz tones alone
proc array_tones_segments {} {
    return [lsearch -all -inline -not -glob [tones_segments] f2g6_*]
}

# The -15 dBm segments keep a sample from each bank
proc compress_segments {} {
    global fc
    set list {}
    foreach size {small large} dbm {-40 -15} frames {2 3} {
        foreach phase {0 180} {
            lappend list [list ${size}_$phase tone $frames $fc $phase [amplitude $dbm]]
        }
    }
    return $list
}

proc sense_segments {} {
    global fc
    set amp [amplitude -25]
    set list {}
    foreach phase {0 180 90 270} {
        lappend list [list fc_$phase tone 2 $fc $phase $amp]
    }
    return $list
}

# The trim bench runs the found code, then code 16, in one run
proc trim_segments {} {
    global fc
    set amp [amplitude -25]
    set list {}
    foreach code {found nominal} {
        foreach phase {0 180 90 270} {
            lappend list [list ${code}_$phase tone 2 $fc $phase $amp]
        }
    }
    return $list
}

# Back-to-back timing

proc place {segments} {
    global first_start
    set frame $measure::frame
    set start $first_start
    set placed {}
    foreach segment $segments {
        lassign $segment label role frames freq phase amp
        set end [expr {$start + $frames * $frame}]
        lappend placed [dict create label $label role $role start $start end $end \
            freq $freq phase $phase amp $amp]
        set start $end
    }
    return $placed
}

proc frequency_name {freq} {
    set tenths [expr {round($freq / 1e8)}]
    return "[expr {$tenths / 10}]g[expr {$tenths % 10}]"
}

proc number {x} {
    if {abs($x) < 1e-12} {
        return 0
    }
    return [format %.10g $x]
}

# PWL of one quadrature amplitude: held through each segment, ramped across its edges
proc pwl_points {placed freq component} {
    global ramp
    set pi [expr {acos(-1)}]
    set points [list 0 0]
    set level 0
    foreach segment $placed {
        set value 0
        if {[dict get $segment freq] == $freq} {
            set angle [expr {[dict get $segment phase] * $pi / 180}]
            set twice [expr {2 * [dict get $segment amp]}]
            if {$component eq "a"} {
                set value [number [expr {$twice * cos($angle)}]]
            } else {
                set value [number [expr {$twice * sin($angle)}]]
            }
        }
        if {$value != $level} {
            set edge [dict get $segment start]
            lappend points [number [expr {$edge - $ramp / 2}]] $level \
                [number [expr {$edge + $ramp / 2}]] $value
            set level $value
        }
    }
    if {$level != 0} {
        set edge [dict get [lindex $placed end] end]
        lappend points [number [expr {$edge - $ramp / 2}]] $level \
            [number [expr {$edge + $ramp / 2}]] 0
    }
    return $points
}

proc pwl_source {name node points} {
    set lines [list "$name $node 0 PWL("]
    foreach {time value} $points {
        if {[string length [lindex $lines end]] > 70} {
            lappend lines "+"
        }
        lset lines end "[lindex $lines end] $time $value"
    }
    lset lines end "[lindex $lines end] )"
    return [join $lines \n]
}

# The duty code steps from code to code_after at code_switch, the start of segment switchLabel, or
# never
proc write_bench {name placed {switchLabel ""}} {
    global here generator tail
    set pi [expr {acos(-1)}]

    set frequencies {}
    foreach segment $placed {
        set freq [dict get $segment freq]
        if {$freq ni $frequencies} {
            lappend frequencies $freq
        }
    }
    set stop [expr {[dict get [lindex $placed end] end] + $tail}]
    set switch [expr {2 * $stop}]
    foreach segment $placed {
        if {[dict get $segment label] eq $switchLabel} {
            set switch [dict get $segment start]
        }
    }

    # Segment table
    set channel [open [file join $here $name.sched] w]
    puts $channel "# Generated by $generator; do not edit, rerun it (make stim)"
    puts $channel "# segment LABEL ROLE START END FREQ_HZ PHASE_DEG AMP_V"
    foreach segment $placed {
        dict with segment {}
        puts $channel [format "segment %-10s %-8s %-12s %-12s %-8s %-4s %s" $label $role \
            [number $start] [number $end] [number $freq] [number $phase] [number $amp]]
    }
    close $channel

    # Source EMF
    set terms {}
    set sources {}
    foreach freq $frequencies {
        set tag [frequency_name $freq]
        set omega [format %.15g [expr {2 * $pi * $freq}]]
        lappend sources [pwl_source Va_$tag stim_a_$tag [pwl_points $placed $freq a]]
        lappend sources [pwl_source Vb_$tag stim_b_$tag [pwl_points $placed $freq b]]
        lappend terms "v(stim_a_$tag)*cos($omega*time)-v(stim_b_$tag)*sin($omega*time)"
    }
    set emf [join $terms "\n+ +"]

    set channel [open [file join $here $name.inc] w]
    puts $channel "* Generated by $generator; do not edit, rerun it (make stim)"
    puts $channel "* $name: source EMF e = v(emfp) - v(emfn), segments in $name.sched"
    set first [number [dict get [lindex $placed 0] start]]
    puts $channel ".param tstop=[number $stop] code_switch=[number $switch] tfirst=$first"
    puts $channel ".csparam tstop=[number $stop] tfirst=$first"
    puts $channel ""
    puts $channel "* Quadrature amplitudes a = 2A cos(phase), b = 2A sin(phase)"
    puts $channel [join $sources \n]
    puts $channel ""
    puts $channel "Bemfp emfp 0 V=0.5*(\n+ $emf)"
    puts $channel "Bemfn emfn 0 V=-0.5*(\n+ $emf)"
    close $channel
}

foreach name {qpsk tones array_tones compress sense} {
    write_bench $name [place [${name}_segments]]
}
write_bench trim [place [trim_segments]] nominal_0
