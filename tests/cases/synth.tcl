# Synthetic strobed waves and schedules for the measurement tests (source measure.tcl first)

namespace eval synth {
    variable pi [expr {acos(-1)}]
    variable folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        tomquad_tests_[pid]]
}

proc synth::folder {} {
    variable folder
    file mkdir $folder
    return $folder
}

proc synth::cleanup {} {
    variable folder
    file delete -force $folder
}

proc synth::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

proc synth::write {name text} {
    set path [file join [folder] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Wave with strb rising at each sample time and falling half a frame later. The outputs
# change only across the falling edges, so a falling-edge pick reads a blend of two samples.
proc synth::wave {name samples {columns {time strb iout qout}} {high 1.2}} {
    set half [expr {$measure::frame / 2}]
    set rows {}
    set count [llength $samples]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $samples $k] ts i q
        lassign [lindex $samples [expr {min($k + 1, $count - 1)}]] - iNext qNext
        if {$k == 0} {
            lappend rows [list 0 0 $i $q]
        }
        lappend rows [list [expr {$ts - 25e-12}] 0 $i $q]
        lappend rows [list [expr {$ts + 25e-12}] $high $i $q]
        lappend rows [list [expr {$ts + $half - 25e-12}] $high $i $q]
        lappend rows [list [expr {$ts + $half + 25e-12}] 0 $iNext $qNext]
    }

    set text "[join $columns {  }]\n"
    foreach row $rows {
        set named [dict create time [lindex $row 0] strb [lindex $row 1] iout [lindex $row 2] \
            qout [lindex $row 3]]
        set fields {}
        foreach column $columns {
            if {[dict exists $named $column]} {
                lappend fields [format %.8e [dict get $named $column]]
            } else {
                lappend fields [format %.8e 0.5]
            }
        }
        append text " [join $fields {  }]\n"
    }
    return [write $name $text]
}

# Schedule text from segment dicts
proc synth::schedule {name segments} {
    set text "# synthetic\n"
    foreach segment $segments {
        dict with segment {}
        append text "segment $label $role $start $end $freq $phase $amp\n"
    }
    return [write $name $text]
}

# Chain timing. The first P0 window opens at start; P90, P180 and P270 follow a quarter period apart.
# Every fourth P0 (P90) window ends a bank, and the I (Q) readout pulse rises 20 ps later and lasts
# three periods. The strobe rises 1.7 ns after the I readout pulse and falls 2.5 ns later.
namespace eval synth {
    variable period 1.25e-9
    variable readDelay 20e-12
    variable strobeDelay 1.7e-9
    variable level 1.2
}

proc synth::timing {start stop} {
    variable period
    variable readDelay
    variable strobeDelay
    set half [expr {$period / 2}]
    set pulses [dict create]
    foreach name {p0 p90 p180 p270} offset {0 0.25 0.5 0.75} {
        set list {}
        for {set k 0} {$start + ($k + $offset) * $period < $stop} {incr k} {
            set rise [expr {$start + ($k + $offset) * $period}]
            lappend list [list $rise [expr {$rise + $half}]]
        }
        dict set pulses $name $list
    }
    foreach read {evi evq} phase {p0 p90} {
        set list {}
        set windows [dict get $pulses $phase]
        for {set k 3} {$k < [llength $windows]} {incr k 4} {
            set rise [expr {[lindex $windows $k 1] + $readDelay}]
            lappend list [list $rise [expr {$rise + 3 * $period}]]
        }
        dict set pulses $read $list
    }
    dict set pulses strb [lmap read [dict get $pulses evi] {
        set rise [expr {[lindex $read 0] + $strobeDelay}]
        list $rise [expr {$rise + 2 * $period}]
    }]

    # Bank A is shared in the first readout pulse and every second one after it. CLEAR opens half a
    # period before each share and closes two periods into it.
    foreach read {evi evq} bank {evia evqa} clear {cleari clearq} {
        set reads [dict get $pulses $read]
        dict set pulses $bank [lmap pulse $reads {
            expr {[lsearch -exact $reads $pulse] % 2 ? [continue] : $pulse}
        }]
        set list {}
        set opened $start
        foreach pulse $reads {
            set release [expr {[lindex $pulse 0] - $half}]
            if {$release > $opened} {
                lappend list [list $opened $release]
            }
            set opened [expr {[lindex $pulse 0] + 2 * $period}]
        }
        lappend list [list $opened $stop]
        dict set pulses $clear $list
    }

    # Unit k of a path is selected in its window k of every eight, from 0.35 ns before the window
    # opens to 0.1 ns after it closes
    foreach path {0 90 180 270} {
        set windows [dict get $pulses p$path]
        for {set unit 0} {$unit < 8} {incr unit} {
            set list {}
            for {set k $unit} {$k < [llength $windows]} {incr k 8} {
                lassign [lindex $windows $k] rise fall
                lappend list [list [expr {$rise - 0.35e-9}] [expr {$fall + 0.1e-9}]]
            }
            dict set pulses sel${path}_$unit $list
        }
    }
    return $pulses
}

# Input span of the sample strobed in readout pulse m, as measure::sample_spans finds it
proc synth::span {start m} {
    variable period
    return [list [expr {$start + (4 * $m - 0.5) * $period}] [expr {$start + (4 * $m + 3.75) * $period}]]
}

# Wave file from pulse lists and output steps {time i q}, outputs stepping at their times
proc synth::timed_wave {name pulses steps {columns {}}} {
    variable level
    if {![llength $columns]} {
        set columns $measure::columns
    }
    set edges {}
    dict for {signal list} $pulses {
        foreach pulse $list {
            lappend edges {*}$pulse
        }
    }
    foreach step $steps {
        lappend edges [lindex $step 0]
    }
    # edges closer than 10 ps are one edge, written as a 10 ps ramp
    set rows {}
    set last -Inf
    foreach edge [lsort -real $edges] {
        if {$edge - $last > 1e-11} {
            lappend rows [expr {$edge - 5e-12}] [expr {$edge + 5e-12}]
            set last $edge
        }
    }
    set rows [linsert $rows 0 0.0]

    set text "[join $columns {  }]\n"
    set index [dict create]
    foreach time $rows {
        set named [dict create time $time iout 0.0 qout 0.0]
        foreach step $steps {
            if {[lindex $step 0] > $time} {
                break
            }
            dict set named iout [lindex $step 1]
            dict set named qout [lindex $step 2]
        }
        dict for {signal list} $pulses {
            set value 0.0
            foreach pulse $list {
                if {[lindex $pulse 0] > $time} {
                    break
                }
                if {$time < [lindex $pulse 1]} {
                    set value $level
                }
            }
            dict set named $signal $value
        }
        set fields {}
        foreach column $columns {
            lappend fields [format %.10e [expr {[dict exists $named $column] ? [dict get $named $column] : 0.5}]]
        }
        append text " [join $fields {  }]\n"
    }
    return [write $name $text]
}

# First P0 window that centres the span of readout pulse 1, the first with a full span, in the first
# frames of the first segment (the shortest segment's length, so every segment of whole frames is
# centred alike)
proc synth::centred {segments {frames 1}} {
    set begin [dict get [lindex $segments 0] start]
    lassign [span 0 1] a b
    set start [expr {$begin + ($frames * $measure::frame - ($b - $a)) / 2 - $a}]
    if {$start < 0} {
        error "synth::centred: the first segment starts too early for a whole span"
    }
    return $start
}

# Chain model: a sample whose span lies the margin inside a segment reads the response to it, any
# other sample reads junk. Every second sample, from the other bank, adds alternate to I and Q.
proc synth::chain {name segments response {start {}} {junk {7.0 -7.0}} {alternate 0.0}} {
    if {$start eq ""} {
        set frames [tcl::mathfunc::min {*}[lmap segment $segments {
            expr {round(([dict get $segment end] - [dict get $segment start]) / $measure::frame)}
        }]]
        set start [centred $segments $frames]
    }
    set stop [expr {[dict get [lindex $segments end] end] + 8e-9}]
    set pulses [timing $start $stop]
    set steps {}
    set m 0
    foreach strobe [dict get $pulses strb] {
        lassign [span $start $m] a b
        set value $junk
        foreach segment $segments {
            if {$a >= [dict get $segment start] + $measure::margin - 1e-15 &&
                    $b <= [dict get $segment end] - $measure::margin + 1e-15} {
                set value [lmap part [{*}$response $segment] {expr {$part + ($m % 2) * $alternate}}]
            }
        }
        # outputs settle before the strobe and hold until after it falls
        lappend steps [list [expr {[lindex $strobe 0] - 1e-9}] {*}$value]
        incr m
    }
    set extra [lmap signal [dict keys $pulses] {expr {$signal in $measure::columns ? [continue] : $signal}}]
    return [timed_wave $name $pulses $steps [concat $measure::columns $extra]]
}

# Response I = A gI cos(p + r) + offsetI, Q = A gQ sin(p + r + e) + offsetQ, and a mirror that flips Q
proc synth::response {gains rotation error offset mirror segment} {
    variable pi
    set freq [dict get $segment freq]
    lassign [expr {[dict exists $gains $freq] ? [dict get $gains $freq] : [dict get $gains default]}] gainI gainQ
    set amp [dict get $segment amp]
    set angle [expr {([dict get $segment phase] + $rotation) * $pi / 180}]
    set skew [expr {$error * $pi / 180}]
    set i [expr {$amp * $gainI * cos($angle) + [lindex $offset 0]}]
    set q [expr {$amp * $gainQ * sin($angle + $skew)}]
    if {$mirror} {
        set q [expr {-$q}]
    }
    return [list $i [expr {$q + [lindex $offset 1]}]]
}

# Back-to-back segments from {label role frames freq phase amp}
proc synth::segments {list {start 20e-9}} {
    set placed {}
    foreach item $list {
        lassign $item label role frames freq phase amp
        set end [expr {$start + $frames * $measure::frame}]
        lappend placed [dict create label $label role $role start $start end $end freq $freq \
            phase $phase amp $amp]
        set start $end
    }
    return $placed
}

# Run a post script with SIGNOFF_DIR at a folder holding WAVE as wave.txt
proc synth::post {script wave args} {
    set run [file join [folder] run_[file rootname [file tail $script]]]
    file delete -force $run
    file mkdir $run
    if {$wave ne ""} {
        file copy $wave [file join $run wave.txt]
    }
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $run
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    return [list $status $output]
}

# Figures printed as name = value
proc synth::figures {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line - name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}
