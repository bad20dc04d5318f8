# Tests of the figures of benches/array.sp on stand-ins with known values

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root benches array.sp]
set stub [file join $root tests cases array_stub.sp]
set temp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set work [file join $temp array-test-[pid]]
file mkdir $work

# The bench includes its match from benches/lib, relative to the deck.
file link -symbolic [file join $work lib] [file join $root benches lib]

# The series path is read from the kit's MOS models, so the decks load them and their OSDI code.
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set init [open [file join $work .spiceinit] w]
puts $init "set ng_nomodcheck\nosdi [file join $kit osdi psp103.osdi]"
close $init
set models ".lib [file join $kit models cornerMOSlv.lib] mos_tt"

# stand-in values
set defaults {
    @WINDOWW@ 20u @WINDOWNG@ 4 @SELW@ 20u @SELNG@ 4
    @INPUT@ 0.5p @DRAIN@ 0.2p
    @PATH0@ 0.25p @PATH90@ 0.3p @PATH180@ 0.5p @PATH270@ 0.4p
    @EXTRA@ 0
}

proc runDeck {name text} {
    global work
    set path [file join $work $name.sp]
    set out [open $path w]
    puts $out $text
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

# Runs the bench on the stand-ins with the given values, without the lines that begin with any of
# drop, and after the renames, and returns its figures
proc figures {name values {drop {}} {renames {}}} {
    global bench stub models defaults
    set in [open $stub]
    set cells [string map [dict merge $defaults $values] [read $in]]
    close $in
    if {[regexp {@\w+@} $cells blank]} {
        error "$blank not filled in"
    }
    foreach device $drop {
        set cells [join [lsearch -all -inline -not -glob [split $cells \n] "$device *"] \n]
    }
    set cells [string map $renames $cells]
    set in [open $bench]
    set lines [split [read $in] \n]
    close $in
    set deck "[lindex $lines 0]\n$models\n$cells\n[join [lrange $lines 1 end] \n]"
    return [runDeck $name $deck]
}

proc near {figures key value tolerance} {
    if {![dict exists $figures $key]} {
        return "$key missing"
    }
    return [expr {abs([dict get $figures $key] - $value) <= $tolerance}]
}
proc relative {figures key value tolerance} {
    if {![dict exists $figures $key]} {
        return "$key missing"
    }
    return [expr {abs([dict get $figures $key] / $value - 1) <= $tolerance}]
}
proc absent {figures args} {
    lmap key $args {dict exists $figures $key}
}

# Kit NMOS at 20 um, gate at 1.2 V, from 1 mV across it at the bench's three input levels
set reference [runDeck reference "kit NMOS reference
$models
Vg g 0 1.2
Vlow sl 0 -0.05
Vmid sm 0 0.1
Vhigh sh 0 0.25
Vdlow dl 0 -0.049
Vdmid dm 0 0.101
Vdhigh dh 0 0.251
XMlow dl g sl 0 sg13_lv_nmos w=20u l=0.13u ng=4
XMmid dm g sm 0 sg13_lv_nmos w=20u l=0.13u ng=4
XMhigh dh g sh 0 sg13_lv_nmos w=20u l=0.13u ng=4
.control
set num_threads=1
op
let r = -1m/i(vdlow)
echo \"low = \$&r\"
let r = -1m/i(vdmid)
echo \"mid = \$&r\"
let r = -1m/i(vdhigh)
echo \"high = \$&r\"
.endc
.end"]
foreach level {low mid high} {
    set ohm($level) [expr {[dict exists $reference $level] ? [dict get $reference $level] : "none"}]
}

# Levels above VREF, in mV, that the stand-in reaches with the bench's charges (100 fC and 30 fC on
# the P drains, 30 fC and 100 fC on the N drains, extra mA for 50 ps more). The drain charge goes
# through the coupling capacitor onto the input, the leading path's node and unit 1. The input then
# takes the lagging path's node and unit 1 on board before the second charge. Each path node then
# shares with unit 2, and EV puts units 0 to 3 of two sides on a share node with its 2 pF.
proc levels {input drain leadPath lagPath extra} {
    set unit [expr {1.5e-3 * 22.36 * 22.36}]
    set coupling [expr {1.5e-3 * 51.6 * 51.6}]
    set drain [expr {$drain + 0.05}]
    set extra [expr {$extra * 1e3 * 50}]
    foreach side {p n} first [list 100 [expr {30 + $extra}]] second [list [expr {30 + $extra}] 100] {
        set a [expr {$drain + $coupling}]
        set c [expr {$coupling + $input + $leadPath + $unit}]
        set lead($side) [expr {$coupling * $first / ($a * $c - $coupling ** 2)}]
        set c [expr {$coupling + $input + $lagPath + $unit}]
        set charge [expr {-($leadPath + $unit) * $lead($side)}]
        set lag($side) [expr {($a * $charge + $coupling * ($first + $second)) / ($a * $c - $coupling ** 2)}]
    }
    set keptLead [expr {1 + $leadPath / ($leadPath + $unit)}]
    set keptLag [expr {1 + $lagPath / ($lagPath + $unit)}]
    set share [expr {8 * $unit + 2}]
    set p [expr {$unit * ($lead(p) * $keptLead + $lag(n) * $keptLag) / $share}]
    set n [expr {$unit * ($lead(n) * $keptLead + $lag(p) * $keptLag) / $share}]
    return [list [expr {$lead(p) - $lead(n)}] [expr {$lag(p) - $lag(n)}] \
        [expr {$p - $n}] [expr {($p + $n) / 2}]]
}

# CLEAR's 8 mS against eight units and 2 pF, from the middle of its rising edge at 6.0 ns
set tau [expr {(8 * 1.5e-3 * 22.36 * 22.36 + 2) / 8}]
set cleared [expr {100 * exp(-1.135 / $tau)}]
set released [expr {exp(-1.2 / $tau)}]

set known [figures known {}]
set other [figures other {@SELW@ 10u @SELNG@ 2 @INPUT@ 0.25p @DRAIN@ 0.45p
    @PATH0@ 0.5p @PATH90@ 0.4p @PATH180@ 0.25p @PATH270@ 0.3p @EXTRA@ 3m}]

# Series path

test series-reference {W reads the kit's 20 um NMOS at VREF and 0.15 V either side} -body {
    list [relative $known window_low_ohm $ohm(low) 0.01] [relative $known window_mid_ohm $ohm(mid) 0.01] \
        [relative $known window_high_ohm $ohm(high) 0.01]
} -result {1 1 1}

test series-equal {W and SEL, both 20 um, add up to twice the one device at every level} -body {
    list [relative $known select_mid_ohm $ohm(mid) 0.01] \
        [relative $known series_low_ohm [expr {2 * $ohm(low)}] 0.01] \
        [relative $known series_mid_ohm [expr {2 * $ohm(mid)}] 0.01] \
        [relative $known series_high_ohm [expr {2 * $ohm(high)}] 0.01]
} -result {1 1 1 1}

test series-level {W and the series path read higher as the input level rises} -body {
    set w [lmap level {low mid high} {dict get $known window_${level}_ohm}]
    set s [lmap level {low mid high} {dict get $known series_${level}_ohm}]
    list [expr {[lindex $w 0] < [lindex $w 1] && [lindex $w 1] < [lindex $w 2]}] \
        [expr {[lindex $s 0] < [lindex $s 1] && [lindex $s 1] < [lindex $s 2]}] \
        [expr {$ohm(low) < $ohm(mid) && $ohm(mid) < $ohm(high)}]
} -result {1 1 1}

test series-half-select {SEL at 10 um reads twice W at 20 um, and the path three times} -body {
    list [relative $other window_mid_ohm $ohm(mid) 0.01] \
        [relative $other select_mid_ohm [expr {2 * $ohm(mid)}] 0.02] \
        [relative $other series_mid_ohm [expr {3 * $ohm(mid)}] 0.02]
} -result {1 1 1}

test series-half-window {W at 10 um reads twice SEL at 20 um, and the path three times} -body {
    set f [figures half {@WINDOWW@ 10u @WINDOWNG@ 2}]
    list [relative $f window_mid_ohm [expr {2 * $ohm(mid)}] 0.02] \
        [relative $f select_mid_ohm $ohm(mid) 0.01] \
        [relative $f series_low_ohm [expr {3 * $ohm(low)}] 0.02] \
        [relative $f series_high_ohm [expr {3 * $ohm(high)}] 0.02]
} -result {1 1 1 1}

test series-no-window {without W there is no window or series figure} -body {
    set f [figures no_window {} XMW]
    absent $f window_low_ohm window_mid_ohm window_high_ohm series_low_ohm series_mid_ohm series_high_ohm
} -result {0 0 0 0 0 0}

test series-no-select {without SEL there is no select or series figure, and W still reads} -body {
    set f [figures no_select {} XMSEL]
    list {*}[absent $f select_mid_ohm series_low_ohm series_mid_ohm series_high_ohm] \
        [relative $f window_mid_ohm $ohm(mid) 0.01]
} -result {0 0 0 0 1}

# Carried capacitance

test carried-known {0.5 pF on the input and 0.25 pF on the drain behind 3.994 pF read 0.735 pF} -body {
    list [near $known unit_pf 0.75 0.001] [near $known coupling_pf 3.994 0.002] \
        [near $known input_own_pf 0.5 0.002] [near $known drain_pf 0.25 0.002] \
        [relative $known drain_ohm 10e6 0.01] [near $known carried_pf 0.7353 0.002] \
        [near $known drain_op_v 0.4 1e-3] [near $known drain_v 0.4 1e-3] \
        [near $known vref_v 0.1 1e-3] [near $known input_v 0.1 1e-3]
} -result {1 1 1 1 1 1 1 1 1 1}

test carried-swapped {0.25 pF on the input and 0.5 pF on the drain read 0.694 pF} -body {
    list [near $other input_own_pf 0.25 0.002] [near $other drain_pf 0.5 0.002] \
        [near $other carried_pf 0.6944 0.002]
} -result {1 1 1}

test carried-no-input {without the array input node there is no carried capacitance} -body {
    set f [figures no_input {} {} {AIP INPUT}]
    absent $f input_own_pf drain_pf drain_ohm carried_pf input_v
} -result {0 0 0 0 0}

# Path node capacitance

test path-known {path nodes of 0.25, 0.3, 0.5 and 0.4 pF against 0.75 pF units} -body {
    lassign [levels 0.5 0.2 0.25 0.5 0] sample0 sample180
    lassign [levels 0.5 0.2 0.3 0.4 0] sample90 sample270
    list [near $known path_node_0_pf 0.25 0.003] [near $known path_node_90_pf 0.3 0.003] \
        [near $known path_node_180_pf 0.5 0.005] [near $known path_node_270_pf 0.4 0.004] \
        [near $known path_carry_0 0.25 0.002] [near $known path_carry_180 0.4 0.002] \
        [relative $known path_sample_0_mv $sample0 0.01] [relative $known path_sample_180_mv $sample180 0.01] \
        [relative $known path_sample_90_mv $sample90 0.01] [relative $known path_sample_270_mv $sample270 0.01]
} -result {1 1 1 1 1 1 1 1 1 1}

test path-swapped {leading and lagging path nodes swapped, with N above P in every sample} -body {
    lassign [levels 0.25 0.45 0.5 0.25 3e-3] sample0 sample180
    lassign [levels 0.25 0.45 0.4 0.3 3e-3] sample90 sample270
    list [near $other path_node_0_pf 0.5 0.005] [near $other path_node_90_pf 0.4 0.004] \
        [near $other path_node_180_pf 0.25 0.003] [near $other path_node_270_pf 0.3 0.003] \
        [expr {$sample0 < 0 && $sample180 > 0}] \
        [relative $other path_sample_0_mv $sample0 0.01] [relative $other path_sample_180_mv $sample180 0.01] \
        [relative $other path_sample_90_mv $sample90 0.01] [relative $other path_sample_270_mv $sample270 0.01]
} -result {1 1 1 1 1 1 1 1 1}

set noPath [figures no_path {} {XP90P XP90N}]

test path-no-node {without the P90 path there is no figure for its node} -body {
    absent $noPath path_node_90_pf path_carry_90 path_sample_90_mv
} -result {0 0 0}

# Reset residue

test residue-known {a 1 ns clear leaves 32.1 % of the shared sample, P above N, in I and Q} -body {
    lassign [levels 0.5 0.2 0.25 0.5 0] - - differentialI commonI
    lassign [levels 0.5 0.2 0.3 0.4 0] - - differentialQ commonQ
    set result {}
    foreach branch {i q} differential [list $differentialI $differentialQ] common [list $commonI $commonQ] {
        lappend result [relative $known share_differential_${branch}_mv $differential 0.01] \
            [relative $known share_common_${branch}_mv $common 0.01] \
            [near $known residue_differential_${branch}_pct $cleared 0.5] \
            [near $known residue_common_${branch}_pct $cleared 0.5] \
            [relative $known reset_offset_${branch}_mv [expr {$released * $common}] 0.02]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1}

test residue-swapped {N above P leaves the same 32.1 % of a negative differential sample} -body {
    lassign [levels 0.25 0.45 0.5 0.25 3e-3] - - differentialI commonI
    lassign [levels 0.25 0.45 0.4 0.3 3e-3] - - differentialQ commonQ
    set result [expr {$differentialI < 0 && $differentialQ < 0}]
    foreach branch {i q} differential [list $differentialI $differentialQ] common [list $commonI $commonQ] {
        lappend result [relative $other share_differential_${branch}_mv $differential 0.01] \
            [relative $other share_common_${branch}_mv $common 0.01] \
            [near $other residue_differential_${branch}_pct $cleared 0.5] \
            [near $other residue_common_${branch}_pct $cleared 0.5]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1}

test residue-no-unit {without the P90 path's units there is no Q residue} -body {
    absent $noPath residue_differential_q_pct residue_common_q_pct reset_offset_q_mv
} -result {0 0 0}

file delete -force $work
cleanupTests
