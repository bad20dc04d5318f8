# Tests of the trim search in benches/trim.tcl, with a stub in place of ngspice

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches trim.tcl]
set cases [file join $root tests cases]

# Stub die

# The stub gives CK a duty of 0.5 + slope * (code - centre) and CKB its complement plus ckbError.
# MON_LO is high below 0.4975 and MON_HI above 0.5025, as a monitor without offset would give.
# levels can force a code's hi_level or lo_level, and every call is kept in calls.
namespace eval stub {
    variable slope 0.0026
    variable centre 17.3
    variable ckbError 0.003
    variable levels {}
    variable duties {}
    variable draws {monitor -2.073528334e-04 divider 1.142857113e-03}
    variable calls {}
}

proc stub::setup {args} {
    variable slope 0.0026
    variable centre 17.3
    variable ckbError 0.003
    variable levels {}
    variable duties {}
    variable draws {monitor -2.073528334e-04 divider 1.142857113e-03}
    variable calls {}
    foreach {name value} $args {
        variable $name $value
    }
    trim::resetSearch stub::simulate
}

proc stub::simulate {code ckDuty ckbDuty pass} {
    variable slope
    variable centre
    variable ckbError
    variable levels
    variable duties
    variable draws
    variable calls
    lappend calls [list $code $ckDuty $ckbDuty $pass]
    set duty [expr {0.5 + $slope * ($code - $centre)}]
    if {[dict exists $duties $code]} {
        set duty [dict get $duties $code]
    }
    set figures [dict create hi_level [expr {$duty > 0.5025 ? 0.98 : 0.01}] \
        lo_level [expr {$duty < 0.4975 ? 0.98 : 0.01}] \
        ck_duty $duty ckb_duty [expr {1 - $duty + $ckbError}] draws $draws]
    if {[dict exists $levels $code]} {
        set figures [dict merge $figures [dict get $levels $code]]
    }
    return $figures
}

proc near {a b {tolerance 1e-9}} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# Search log

test log-good {the figures and draws of a search log are read} -body {
    set figures [trim::readSearchLog [file join $cases trim_search.txt]]
    list [dict get $figures hi_level] [dict get $figures lo_level] [dict get $figures ck_duty] \
        [dict get $figures ckb_duty] [dict get $figures draws]
} -result {1.14788e-07 0.987858 0.496767 0.504 {monitor -2.073528334e-04 divider 1.142857113e-03}}

test log-missing {a missing log fails} -body {
    trim::readSearchLog [file join $cases absent.log]
} -returnCodes error -match glob -result {*missing*}

test log-garbled {a garbled level fails} -body {
    trim::readSearchLog [file join $cases trim_search_garbled.txt]
} -returnCodes error -match glob -result {*lo_level as '0.98x858'*}

test log-no-ckb {a log without the CKB duty fails} -body {
    trim::readSearchLog [file join $cases trim_search_no_ckb.txt]
} -returnCodes error -match glob -result {*0 ckb_duty lines*}

test log-nan {nan fails} -body {
    trim::readSearchLog [file join $cases trim_search_nan.txt]
} -returnCodes error -match glob -result {*ck_duty as 'nan'*}

test log-no-draw {a draw print without a value fails} -body {
    trim::readSearchLog [file join $cases trim_search_no_draw.txt]
} -returnCodes error -match glob -result {*draw_divider*}

test log-twice {a figure printed twice fails} -body {
    trim::parseSearchLog "search: hi_level 0.1\nsearch: hi_level 0.9\nsearch: lo_level 0.9\nsearch: ck_duty 0.5\nsearch: ckb_duty 0.5\n"
} -returnCodes error -match glob -result {*2 hi_level lines*}

test log-empty {an empty log fails} -body {
    trim::parseSearchLog ""
} -returnCodes error -match glob -result {*0 hi_level lines*}

# Decisions

test decide-levels {levels near the rails are decisions} -body {
    list [trim::decide MON_LO 0.05 3] [trim::decide MON_LO 0.95 3] [trim::decide MON_HI 0.19 3] [trim::decide MON_HI 0.81 3]
} -result {0 1 0 1}

test decide-undecided-high {a level at 0.7 of the supply fails} -body {
    trim::decide MON_HI 0.7 12
} -returnCodes error -match glob -result {*MON_HI at code 12 sits at 0.700*no decision*}

test decide-undecided-low {a level at 0.3 of the supply fails} -body {
    trim::decide MON_LO 0.3 12
} -returnCodes error -match glob -result {*MON_LO at code 12*no decision*}

# Draws

test draws-equal {equal draws pass} -body {
    trim::compareDraws {monitor 1e-4 divider -2e-4} {monitor 1e-4 divider -2e-4} chain
} -result {}

test draws-differ {a differing divider draw fails} -body {
    trim::compareDraws {monitor 1e-4 divider -2e-4} {monitor 1e-4 divider -2.1e-4} chain
} -returnCodes error -match glob -result {*chain drew divider delvto = -2.1e-4 against -2e-4*}

test draws-differ-swapped {the same difference in the other order fails} -body {
    trim::compareDraws {monitor 1e-4 divider -2.1e-4} {monitor 1e-4 divider -2e-4} chain
} -returnCodes error -match glob -result {*divider*another die*}

test draws-missing {a missing draw fails} -body {
    trim::compareDraws {monitor 1e-4 divider -2e-4} {monitor 1e-4} chain
} -returnCodes error -match glob -result {*no draw of the divider*}

test draws-print {the chain prints the draws of the devices under Xdut} -body {
    trim::drawPrint 1
} -match glob -result {*@n.xdut.xmon.xch.xm1.nsg13_lv_pmos\[delvto\]*@n.xdut.xphase.xlm.xm1.nsg13_lv_nmos\[delvto\]*print draw_monitor draw_divider*}

test chain-deck {the chain deck prints the draws ahead of its run} -body {
    set deck [trim::chainDeck ".param code=@CODE@\n.include @ROOT@/cells/tomquad_top.sp\n.control\nset num_threads=1\nrun\n.endc\n" 19 h.spice n.spice tt]
    list [regexp {\.param code=19\n} $deck] [regexp {/cells/tomquad_top\.sp} $deck] \
        [regexp {set num_threads=1\nset numdgt=10\nlet draw_monitor = [^\n]+\nlet draw_divider = [^\n]+\nprint draw_monitor draw_divider\nrun\n} $deck] \
        [string match "* tomquad chain at duty code 19, tt\n.include h.spice\n.include n.spice\n*" $deck]
} -result {1 1 1 1}

test chain-deck-no-anchor {a template without the thread line fails} -body {
    trim::chainDeck ".param code=@CODE@\n.include @ROOT@/x\n.control\nrun\n.endc\n" 19 h.spice n.spice tt
} -returnCodes error -match glob -result {*no 'set num_threads=1' line*}

test chain-deck-no-token {a template without the code token fails} -body {
    trim::chainDeck ".param code=16\n.include @ROOT@/x\n.control\nset num_threads=1\nrun\n.endc\n" 19 h.spice n.spice tt
} -returnCodes error -match glob -result {*@CODE@ token*}

# Header and deck

test header-tester {the temperature and supply are replaced} -body {
    trim::searchHeader "* run\n.lib x mos_ss_mismatch\n.option seed=3\n.temp -40\n.param vdd=1.08\n"
} -result "* run\n.lib x mos_ss_mismatch\n.option seed=3\n.temp 27\n.param vdd=1.2\n"

test header-no-temp {a header without .temp fails} -body {
    trim::searchHeader "* run\n.param vdd=1.08\n"
} -returnCodes error -match glob -result {*exactly one .temp*}

test deck-own-duties {each side's averages start from its own duty} -body {
    set deck [trim::searchDeck h.spice n.spice 19 0.5012 0.5021]
    list [regexp {\.param ckduty=0\.5012\n\.param ckbduty=0\.5021} $deck] \
        [regexp {v\(xmonitor\.a1b\)=\{0\.875\*ckbduty\*vdd\}} $deck] \
        [regexp {v\(xmonitor\.a3k\)=\{0\.7425\*ckduty\*vdd\}} $deck]
} -result {1 1 1}

test deck-order {the phase generator and the monitor are the first instances} -body {
    set deck [trim::searchDeck h.spice n.spice 19 0.5 0.5]
    lrange [regexp -all -inline -line {^[XxVvRrCc]\S*} $deck] 0 2
} -result {Xphasegen Xmonitor Vsupply}

test deck-bits {the duty code is applied bit by bit} -body {
    set deck [trim::searchDeck h.spice n.spice 19 0.5 0.5]
    regexp -all -inline -line {^Vduty\d duty\d 0 \{\d\*vdd\}} $deck
} -result {{Vduty4 duty4 0 {1*vdd}} {Vduty3 duty3 0 {0*vdd}} {Vduty2 duty2 0 {0*vdd}} {Vduty1 duty1 0 {1*vdd}} {Vduty0 duty0 0 {1*vdd}}}

# Search

test search-found {the first code inside the dead zone is found} -body {
    stub::setup
    trim::findCode
} -result 17

test search-found-low {a die with a low duty finds a higher code} -body {
    stub::setup centre 24.6
    trim::findCode
} -result 24

test search-ckb-start {a rerun starts CKB from its own measured duty} -body {
    stub::setup ckbError 0.004
    trim::findCode
    set first [lindex $stub::calls 0]
    set second [lindex $stub::calls 1]
    set measuredCk [expr {0.5 + 0.0026 * (16 - 17.3)}]
    list [lindex $first 0] [lindex $first 3] [lindex $second 0] [lindex $second 3] \
        [near [lindex $second 1] $measuredCk] [near [lindex $second 2] [expr {1 - $measuredCk + 0.004}]]
} -result {16 1 16 2 1 1}

test search-guess-one {after one code, the next starts a nominal step a code away on each side} -body {
    stub::setup
    trim::findCode
    set run [lsearch -inline -index 0 $stub::calls 17]
    set ck16 [expr {0.5 + 0.0026 * (16 - 17.3)}]
    list [lindex $run 3] [near [lindex $run 1] [expr {$ck16 + 0.0025}]] \
        [near [lindex $run 2] [expr {1 - $ck16 + 0.003 - 0.0025}]]
} -result {1 1 1}

test search-guess-two {after two codes, the next is extrapolated from them} -body {
    stub::setup centre 20.2
    set code [trim::findCode]
    set run [lsearch -inline -index 0 $stub::calls 19]
    list $code [lmap call $stub::calls {lindex $call 0}] [lindex $run 3] \
        [near [lindex $run 1] [expr {0.5 + 0.0026 * (19 - 20.2)}]] \
        [near [lindex $run 2] [expr {0.5 - 0.0026 * (19 - 20.2) + 0.003}]]
} -result {20 {16 16 20 19} 1 1 1}

test search-walk-up {a prediction below the edge walks up to it} -body {
    stub::setup slope 0.0015 centre 22
    list [trim::findCode] [lsort -integer -unique [lmap call $stub::calls {lindex $call 0}]]
} -result {21 {16 20 21}}

test search-walk-down {a prediction above the edge walks down to it} -body {
    stub::setup slope 0.005 centre 18.6
    list [trim::findCode] [lsort -integer -unique [lmap call $stub::calls {lindex $call 0}]]
} -result {19 {16 18 19 20 21}}

test search-bottom {a die whose duty sits in the dead zone at code 0 gives code 0} -body {
    stub::setup centre -0.5
    trim::findCode
} -result 0

test search-no-zone {a step across the whole dead zone fails} -body {
    stub::setup slope 0.006 centre 17.5
    trim::findCode
} -returnCodes error -match glob -result {*code 18 is the first with MON_LO low but has MON_HI high*}

test search-all-low {MON_LO high at every code fails} -body {
    stub::setup centre 40
    trim::findCode
} -returnCodes error -match glob -result {*MON_LO is high up to code 31*}

test search-undecided {an undecided MON_LO fails the search} -body {
    stub::setup levels {17 {lo_level 0.55}}
    trim::findCode
} -returnCodes error -match glob -result {*MON_LO at code 17 sits at 0.550*}

test search-duty-not-monotonic {a code whose duty falls below a lower code's fails} -body {
    stub::setup duties {17 0.40}
    trim::findCode
} -returnCodes error -match glob -result {*duty is not monotonic in code: code 16 gives CK 0.4966*code 17 gives CK 0.4000*}

test search-hi-below {MON_HI high below the found code fails} -body {
    stub::setup levels {16 {hi_level 0.9}}
    trim::findCode
} -returnCodes error -match glob -result {*code 16 below the found code 17 has MON_HI 1 and MON_LO 1*}

test search-draw-changes {a search run on another die fails} -body {
    stub::setup
    trim::evaluate 15
    set stub::draws {monitor -2.073528334e-04 divider 1.2e-03}
    trim::evaluate 23
} -returnCodes error -match glob -result {*search run at code 23 drew divider*}

cleanupTests
