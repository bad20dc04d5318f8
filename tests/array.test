# Tests of the figures of benches/array.sp on ideal stand-ins with known values

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root benches array.sp]
set stub [file join $root tests cases array_stub.sp]
set temp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set work [file join $temp array-test-[pid]]
file mkdir $work

# The series path is read from the kit's MOS models, so the decks load them and their OSDI code.
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set init [open [file join $work .spiceinit] w]
puts $init "set ng_nomodcheck\nosdi [file join $kit osdi psp103.osdi]"
close $init
set mosLib ".lib [file join $kit models cornerMOSlv.lib] mos_tt"

# A bank of kit devices: BANK and PHASE 20 um, SEL of the given width, at VREF = 0.15 V, so that
# the low level puts BANK at 0 V, where it matches PHASE.
set deviceBank {.subckt tomquad_array_bank IN SHARE PHASE SEL0 SEL1 SEL2 SEL3 BANK PARK EV RST VREF VSS
XMBANK IN BANK TOP VSS sg13_lv_nmos w=20u l=0.13u ng=4
XMPHASE BP PHASE VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4
XU0 TOP BP SEL0 PARK VSS tomquad_array_unit
.ends tomquad_array_bank
.subckt tomquad_array_unit TOP BP SEL PARK VSS
XC PLATE TOP cap_cmim w=22.36u l=22.36u
XMSEL PLATE SEL BP VSS sg13_lv_nmos w=@SELW@ l=0.13u ng=@SELNG@
.ends tomquad_array_unit}

# Runs the bench on the stand-ins, after the given replacements in them, and returns its figures
proc figures {name replacements} {
    global bench stub work
    set in [open $stub]
    set cells [string map $replacements [read $in]]
    close $in
    set in [open $bench]
    set deck [read $in]
    close $in
    set title [lindex [split $deck \n] 0]
    set body [join [lrange [split $deck \n] 1 end] \n]
    set path [file join $work $name.sp]
    set out [open $path w]
    puts $out "$title\n$cells\n$body"
    close $out
    set here [pwd]
    cd $work
    catch {exec ngspice -b $path 2>@1} log
    cd $here
    set result [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)} $line - key value] && [string is double -strict $value]} {
            dict set result $key $value
        }
    }
    return $result
}
proc near {figures key value tolerance} {
    if {![dict exists $figures $key]} {
        return "$key missing"
    }
    return [expr {abs([dict get $figures $key] - $value) <= $tolerance}]
}

set known [figures known {@SERIES@ 150 @PHASE@ PHASE}]

# Stand-ins with the device bank in place of the ideal one
proc deviceFigures {name selectWidth selectFingers {drop ""}} {
    global deviceBank mosLib stub
    set in [open $stub]
    set text [read $in]
    close $in
    regexp {\.subckt tomquad_array_bank .*?\.ends tomquad_array_bank} $text idealBank
    set bank [string map [list @SELW@ $selectWidth @SELNG@ $selectFingers] $deviceBank]
    if {$drop ne ""} {
        set bank [join [lsearch -all -inline -not -glob [split $bank \n] "$drop *"] \n]
    }
    return [figures $name [list $idealBank "$mosLib\n$bank" "V3 VREF VSS 0.1" "V3 VREF VSS 0.15"]]
}
proc ratio {figures numerator denominator} {
    foreach key [list $numerator $denominator] {
        if {![dict exists $figures $key]} {
            return "$key missing"
        }
    }
    return [expr {[dict get $figures $numerator] / [dict get $figures $denominator]}]
}

set equal [deviceFigures equal 20u 4]

test series-equal {BANK at 0 V, SEL and PHASE, all 20 um, add up to three times PHASE} -body {
    list [expr {abs([ratio $equal bank_low_ohm phase_ohm] - 1) < 0.01}] \
        [expr {abs([ratio $equal select_ohm phase_ohm] - 1) < 0.01}] \
        [expr {abs([ratio $equal series_low_ohm phase_ohm] - 3) < 0.03}]
} -result {1 1 1}

test series-level {BANK reads higher as its level rises} -body {
    list [expr {[dict get $equal bank_mid_ohm] > [dict get $equal bank_low_ohm]}] \
        [expr {[dict get $equal bank_high_ohm] > [dict get $equal bank_mid_ohm]}]
} -result {1 1}

test series-half {SEL at 10 um reads twice PHASE at 20 um} -body {
    set f [deviceFigures half 10u 2]
    expr {abs([ratio $f select_ohm phase_ohm] - 2) < 0.1}
} -result 1

test series-missing {without the PHASE device there is no series figure} -body {
    set f [deviceFigures missing 20u 4 XMPHASE]
    list [dict exists $f phase_ohm] [dict exists $f series_mid_ohm] [dict exists $f select_ohm]
} -result {0 0 1}

test cp-known {0.5 pF behind 3.994 pF and 0.25 pF on the drain read 0.781 pF, 0.5 pF of it on the array side} -body {
    list [near $known cp_pf 0.7813 0.005] [near $known cp_array_side_pf 0.5 0.005]
} -result {1 1}

test cp-missing {without the array input node there is no C_p} -body {
    set f [figures missing {@SERIES@ 150 @PHASE@ PHASE AIP INPUT}]
    list [dict exists $f cp_pf] [dict exists $f cp_array_side_pf]
} -result {0 0}

test residue-known {a 1 ns reset time constant leaves 33.6 % of 6 mV differential and 7 mV common mode} -body {
    list [near $known share_differential_mv 6 0.1] [near $known share_common_mv 7 0.1] \
        [near $known residue_differential_pct 33.6 1] [near $known residue_common_pct 33.6 1]
} -result {1 1 1 1}

test residue-unequal {10 mV and 4 mV in the other order read -6 mV, the same residue} -body {
    set f [figures swapped {@SERIES@ 150 @PHASE@ PHASE 0.2m 0.08m 0.08m 0.2m}]
    list [near $f share_differential_mv -6 0.1] [near $f residue_differential_pct 33.6 1]
} -result {1 1}

file delete -force $work
cleanupTests
