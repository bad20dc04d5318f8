# Joins the fingers of each MOS in Magic's extracted array netlist into one device with ng fingers
#
# Magic extracts every finger of a switch as its own transistor, which nearly quadruples the array's
# device count and the chain benches' run time. Fingers in parallel (same model, gate, bulk and length,
# and the same two diffusion nets in either order) become one device whose w, ng and junction areas and
# perimeters are the sums of its fingers, given explicitly, so the kit's model takes them as they are.
# Everything else, the capacitors included, is copied as it stands.
#
# usage: tclsh layout/merge_fingers.tcl MAGIC_NETLIST OUTPUT

namespace eval fingers {
    variable models {sg13_lv_nmos sg13_lv_pmos}
    variable summed {w as ad ps pd ng}
}

proc fingers::fail {message} {
    return -code error "merge_fingers: $message"
}

# SPICE number with an optional scale suffix
proc fingers::value {text} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$} $text - number suffix]} {
        fail "'$text' is not a number"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $suffix]]
    return [expr {$number * $scale}]
}

# Lines with their continuations joined
proc fingers::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# A MOS line as a dict, or {} for any other line
proc fingers::parse_mos {line} {
    variable models
    set fields [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $fields 0]]} {
        return {}
    }
    set model [lindex $fields 5]
    if {$model ni $models} {
        foreach other $models {
            if {$other in $fields} {
                fail "a $other line needs four nets before its model: $line"
            }
        }
        return {}
    }
    set params {}
    foreach field [lrange $fields 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $field - name text]} {
            fail "'$field' is no parameter: $line"
        }
        dict set params [string tolower $name] $text
    }
    foreach name {w l} {
        if {![dict exists $params $name]} {
            fail "no $name: $line"
        }
    }
    lassign [lrange $fields 1 4] drain gate source bulk
    return [dict create name [lindex $fields 0] model $model drain $drain gate $gate source $source \
        bulk $bulk params $params]
}

# Fingers that may be joined share this key
proc fingers::key {device} {
    variable summed
    set rest {}
    dict for {name text} [dict get $device params] {
        if {$name ni $summed && $name ne "l"} {
            lappend rest $name=$text
        }
    }
    set ends [lsort [list [dict get $device drain] [dict get $device source]]]
    return [list [dict get $device model] [dict get $device gate] [dict get $device bulk] $ends \
        [value [dict get $device params l]] [lsort $rest]]
}

proc fingers::param {device name default} {
    set params [dict get $device params]
    return [expr {[dict exists $params $name] ? [value [dict get $params $name]] : $default}]
}

# One device from a group of fingers, its drain on the first finger's drain net
proc fingers::joined {group} {
    variable summed
    set first [lindex $group 0]
    set drain [dict get $first drain]
    set w 0.0
    set ng 0
    set drainArea 0.0
    set sourceArea 0.0
    set drainPerimeter 0.0
    set sourcePerimeter 0.0
    foreach finger $group {
        set w [expr {$w + [param $finger w 0]}]
        incr ng [expr {int([param $finger ng 1])}]
        set ad [param $finger ad 0]
        set as [param $finger as 0]
        set pd [param $finger pd 0]
        set ps [param $finger ps 0]
        if {[dict get $finger drain] ne $drain} {
            lassign [list $as $ad $ps $pd] ad as pd ps
        }
        set drainArea [expr {$drainArea + $ad}]
        set sourceArea [expr {$sourceArea + $as}]
        set drainPerimeter [expr {$drainPerimeter + $pd}]
        set sourcePerimeter [expr {$sourcePerimeter + $ps}]
    }
    set source [dict get $first source]
    set extra {}
    dict for {name text} [dict get $first params] {
        if {$name ni $summed && $name ne "l"} {
            lappend extra $name=$text
        }
    }
    return [join [list [dict get $first name] $drain [dict get $first gate] $source [dict get $first bulk] \
        [dict get $first model] [format "w=%.6gu l=%.6gu ng=%d" [expr {$w * 1e6}] \
        [expr {[param $first l 0] * 1e6}] $ng] \
        [format "ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu" [expr {$drainArea * 1e12}] [expr {$sourceArea * 1e12}] \
        [expr {$drainPerimeter * 1e6}] [expr {$sourcePerimeter * 1e6}]] {*}$extra]]
}

# The netlist with each group of fingers joined where its first finger stood
proc fingers::merge {text} {
    set lines [logical_lines $text]
    set groups [dict create]
    set order {}
    set devices 0
    foreach line $lines {
        set device [parse_mos $line]
        if {![llength $device]} {
            lappend order [list line $line]
            continue
        }
        incr devices
        if {[dict get $device drain] eq [dict get $device source]} {
            lappend order [list line $line]
            continue
        }
        set key [key $device]
        if {![dict exists $groups $key]} {
            lappend order [list group $key]
        }
        dict lappend groups $key $device
    }
    if {!$devices} {
        fail "the netlist holds no MOS"
    }
    set out {}
    foreach item $order {
        lassign $item kind content
        if {$kind eq "line"} {
            lappend out $content
        } else {
            lappend out [joined [dict get $groups $content]]
        }
    }
    return [join $out \n]
}

proc fingers::main {argv} {
    if {[llength $argv] != 2} {
        fail "usage: tclsh layout/merge_fingers.tcl MAGIC_NETLIST OUTPUT"
    }
    lassign $argv inPath outPath
    if {![file readable $inPath]} {
        fail "$inPath is missing or unreadable"
    }
    set channel [open $inPath r]
    set text [read $channel]
    close $channel
    set merged [merge $text]
    set channel [open $outPath w]
    puts $channel "* Generated by layout/merge_fingers.tcl from $inPath; do not edit"
    puts -nonewline $channel $merged
    close $channel
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {fingers::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
