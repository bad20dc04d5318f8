# Tests of layout/merge_fingers.tcl on a netlist written as Magic writes one

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout merge_fingers.tcl]
set case [file join $root tests cases fingers.spice]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc merged {} {
    return [split [fingers::merge [slurp $::case]] \n]
}

test four-fingers {four fingers in both orientations become one device with summed areas} -body {
    lsearch -inline -glob [merged] {X0 *}
} -result {X0 A G B VSS sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u pre_layout=0}

test four-fingers-gone {the other three fingers are gone} -body {
    lmap name {X1 X2 X3} {lsearch -glob [merged] "$name *"}
} -result {-1 -1 -1}

test other-gate {a finger on another gate stays apart} -body {
    lsearch -inline -glob [merged] {X4 *}
} -result {X4 A H B VSS sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u pre_layout=0}

test other-length {a finger of another length stays apart, its continuation joined} -body {
    lsearch -inline -glob [merged] {X5 *}
} -result {X5 A G B VSS sg13_lv_nmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u pre_layout=0}

test shorted-dummy {a device with drain and source on one net is copied as it stands} -body {
    lsearch -inline -glob [merged] {X6 *}
} -result {X6 VSS G VSS VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0}

test other-lines {capacitors, comments and the subcircuit lines are copied} -body {
    set lines [merged]
    list [lindex $lines 0] [lindex $lines 1] [lsearch -inline -glob $lines {X7 *}] \
        [lsearch -inline -glob $lines {C0 *}] [lindex $lines end-1] [llength $lines]
} -result {{* fingers of three switches as Magic extracts them, with a capacitor and a shorted dummy} {.subckt fingers A B G H VSS} {X7 A B cap_cmim l=22.36u w=22.36u} {C0 A VSS 12.5f} {.ends fingers} 10}

test values {scale suffixes are read} -body {
    lmap {text want} {0.95p 0.95e-12 5.38u 5.38e-6 2meg 2e6 1e-3 1e-3 12.5f 12.5e-15} {
        expr {abs([fingers::value $text] / $want - 1) < 1e-12}
    }
} -result {1 1 1 1 1}

test bad-value {a garbled number fails} -body {
    fingers::value 0.9.5p
} -returnCodes error -match glob -result {*is not a number*}

test few-nets {a MOS line with three nets fails} -body {
    fingers::merge "X0 A G B sg13_lv_nmos w=5u l=0.13u"
} -returnCodes error -match glob -result {*needs four nets*}

test no-length {a MOS line without l fails} -body {
    fingers::merge "X0 A G B VSS sg13_lv_nmos w=5u"
} -returnCodes error -match glob -result {*no l*}

test no-mos {a netlist without MOS fails} -body {
    fingers::merge "X7 A B cap_cmim l=22.36u w=22.36u"
} -returnCodes error -match glob -result {*holds no MOS*}

test missing-file {a missing input fails} -body {
    fingers::main [list [file join $root tests cases no_such_netlist.spice] /dev/null]
} -returnCodes error -match glob -result {*missing or unreadable*}

cleanupTests
