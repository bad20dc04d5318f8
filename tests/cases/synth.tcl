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

# Strobe times whose input centre lies at least the margin inside the segment, as measure::assign
# takes them
proc synth::window {segment} {
    set delay [expr {($measure::early + $measure::late) / 2}]
    return [list [expr {[dict get $segment start] + $measure::margin + $delay}] \
        [expr {[dict get $segment end] - $measure::margin + $delay}]]
}

# Strobe phase that puts the sample of a one-frame segment in the middle of its window, for
# segments that start a whole number of frames after the first
proc synth::phase {segments} {
    set start [dict get [lindex $segments 0] start]
    lassign [window [dict create start $start end [expr {$start + $measure::frame}]]] earliest latest
    return [expr {fmod(($earliest + $latest) / 2, $measure::frame)}]
}

# Chain model: strobes every frame at the given phase. A sample whose input centre lies at least
# the margin inside a segment reads the response to it, any other sample reads junk.
proc synth::chain {name segments response {phase {}} {junk {7.0 -7.0}}} {
    if {$phase eq ""} {
        set phase [phase $segments]
    }
    set stop [expr {[dict get [lindex $segments end] end] + 8e-9}]
    set samples {}
    for {set ts $phase} {$ts < $stop} {set ts [expr {$ts + $measure::frame}]} {
        set value $junk
        foreach segment $segments {
            lassign [window $segment] earliest latest
            if {$ts >= $earliest - 1e-15 && $ts <= $latest + 1e-15} {
                set value [{*}$response $segment]
            }
        }
        lappend samples [list $ts {*}$value]
    }
    return [wave $name $samples]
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
proc synth::post {script wave} {
    set run [file join [folder] run_[file rootname [file tail $script]]]
    file delete -force $run
    file mkdir $run
    if {$wave ne ""} {
        file copy $wave [file join $run wave.txt]
    }
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $run
    set status [catch {exec [info nameofexecutable] $script 2>@1} output]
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
