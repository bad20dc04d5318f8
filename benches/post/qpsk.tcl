# QPSK burst figures from the chain's strobed outputs

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]

set paths {0 90 180 270}
set selects {}
foreach path $paths {
    for {set unit 0} {$unit < 8} {incr unit} {
        lappend selects sel${path}_$unit
    }
}
set run [measure::bench_run qpsk [list evia evqa cleari clearq {*}$selects]]
set segments [dict get $run segments]
set values [dict get $run values]
set wave [dict get $run wave]
set times [dict get $wave time]
set burst [measure::qpsk $values $segments]
set start [dict get [lindex $segments 0] start]
set period [expr {$measure::frame / 4}]
set end [expr {[lindex $times end] - $measure::frame}]

# Edges from the first segment on that leave a frame of record after them
proc in_record {edges} {
    global start end
    return [lmap time $edges {expr {$time >= $start && $time <= $end ? $time : [continue]}}]
}

# Gain over the data symbols, offset removed
set magnitudes {}
set amplitudes {}
foreach segment $segments {
    if {[dict get $segment role] ne "data"} {
        continue
    }
    lassign [dict get $values [dict get $segment label]] i q
    set i [expr {$i - [dict get $burst offset_i]}]
    set q [expr {$q - [dict get $burst offset_q]}]
    lappend magnitudes [expr {hypot($i, $q)}]
    lappend amplitudes [dict get $segment amp]
}
if {[lsort -unique $amplitudes] ne [lindex $amplitudes 0]} {
    error "data symbols of unequal amplitude"
}
set mean [expr {[tcl::mathop::+ {*}$magnitudes] / [llength $magnitudes]}]
set gain [measure::db [expr {$mean / [lindex $amplitudes 0]}]]

# I and Q gains from every preamble and data symbol, offset removed
set points {}
foreach segment $segments {
    if {[dict get $segment role] in {preamble data}} {
        lassign [dict get $values [dict get $segment label]] i q
        lappend points [list [dict get $segment phase] \
            [expr {$i - [dict get $burst offset_i]}] [expr {$q - [dict get $burst offset_q]}]]
    }
}
lassign [measure::channel_gains $points] gainI gainQ
set amp [lindex $amplitudes 0]

set offset [expr {1e3 * max(abs([dict get $burst offset_i]), abs([dict get $burst offset_q]))}]

# Decoded data symbols, as phases in degrees
set sentLine {}
set decodedLine {}
foreach segment $segments {
    if {[dict get $segment role] eq "data"} {
        lappend sentLine [expr {int([dict get $segment phase])}]
        set label [dict get $segment label]
        if {[dict exists $burst decoded $label]} {
            lappend decodedLine [dict get $burst decoded $label]
        } else {
            lappend decodedLine -
        }
    }
}
puts "sent:    $sentLine"
puts "decoded: $decodedLine"

# Banks: the quiet and preamble segments hold a sample from each
proc bank_split {run wave label} {
    set timed [dict get $run timed $label]
    set times [dict get $wave time]
    set result [dict create]
    set banksI [measure::sample_banks $times [dict get $wave evia] $timed evia]
    set banksQ [measure::sample_banks $times [dict get $wave evqa] $timed evqa]
    foreach sample $timed bankI $banksI bankQ $banksQ {
        if {$bankI ne $bankQ} {
            error "qpsk: the I and Q samples at [lindex $sample 0] s come from different banks"
        }
        dict set result $bankI [lrange $sample 1 2]
    }
    if {[dict size $result] != 2} {
        error "qpsk: segment $label does not hold a sample from each bank"
    }
    return $result
}
set quiet [bank_split $run $wave quiet_0]
foreach bank {A B} {
    lassign [dict get $quiet $bank] bankOffsetI($bank) bankOffsetQ($bank)
    set bankPoints($bank) {}
}
foreach label {pre_0 pre_1} {
    set phase [dict get [lindex $segments [lsearch -index 1 $segments $label]] phase]
    set split [bank_split $run $wave $label]
    foreach bank {A B} {
        lassign [dict get $split $bank] i q
        lappend bankPoints($bank) [list $phase [expr {$i - $bankOffsetI($bank)}] [expr {$q - $bankOffsetQ($bank)}]]
    }
}
lassign [measure::channel_gains $bankPoints(A)] gainIA gainQA
lassign [measure::channel_gains $bankPoints(B)] gainIB gainQB

# Settling at the strobe against the value just before the reset, over the preamble and data samples
set largest(I) 0.0
set largest(Q) 0.0
set fraction(I) 0.0
set fraction(Q) 0.0
foreach reset {cleari clearq} {
    set resets($reset) [lindex [measure::crossings $times [dict get $wave $reset] $reset] 0]
}
foreach segment $segments {
    if {[dict get $segment role] ni {preamble data}} {
        continue
    }
    foreach sample [dict get $run timed [dict get $segment label]] {
        lassign $sample time i q
        set size [expr {hypot($i - [dict get $burst offset_i], $q - [dict get $burst offset_q])}]
        foreach channel {I Q} column {iout qout} reset {cleari clearq} {
            set error [measure::settling_error $times [dict get $wave $column] [list $time] $resets($reset) \
                $measure::frame $column]
            set largest($channel) [expr {max($largest($channel), $error)}]
            set fraction($channel) [expr {max($fraction($channel), $error / $size)}]
        }
    }
}

# Window widths of each phase
set widths {}
foreach path $paths {
    lappend widths {*}[measure::pulse_widths $times [dict get $wave p$path] p$path $start]
}

# Select settled to 90 % before its window, every select
set selectMargin Inf
foreach path $paths {
    for {set unit 0} {$unit < 8} {incr unit} {
        set line [dict get $wave sel${path}_$unit]
        set settled [measure::settled_rises $times $line 0.9 sel${path}_$unit]
        set windows [measure::selected_windows $times [dict get $wave p$path] $line sel${path}_$unit]
        set kept [in_record $settled]
        set selectMargin [expr {min($selectMargin, \
            [measure::least_gap $kept $windows $period sel${path}_$unit])}]
    }
}

# Reset ends before the unit's next integration: EV of bank A falls, then unit 0's window
set resetGap Inf
foreach channel {I Q} readout {evia evqa} path {0 90} {
    set ends [lindex [measure::crossings $times [dict get $wave $readout] $readout] 1]
    set ends [in_record $ends]
    set windows [measure::selected_windows $times [dict get $wave p$path] [dict get $wave sel${path}_0] sel${path}_0]
    set resetGap [expr {min($resetGap, [measure::least_gap $ends $windows $measure::frame reset_to_window_$channel])}]
}

# Reset released before the next bank is shared
set releaseGap Inf
foreach channel {I Q} reset {cleari clearq} readout {evi evq} {
    set releases [lindex [measure::crossings $times [dict get $wave $reset] $reset] 1]
    set releases [in_record $releases]
    set shares [lindex [measure::crossings $times [dict get $wave $readout] $readout] 0]
    set releaseGap [expr {min($releaseGap, [measure::least_gap $releases $shares $period reset_to_share_$channel])}]
}

puts "sign_errors = [dict get $burst sign_errors]"
puts "symbols = [dict get $burst symbols]"
puts [format "offset_mv = %.4f" $offset]
puts [format "rotation_deg = %.2f" [dict get $burst rotation_deg]]
puts [format "gain_db = %.3f" $gain]
puts [format "gain_i_db = %.3f" [measure::db [expr {$gainI / $amp}]]]
puts [format "gain_q_db = %.3f" [measure::db [expr {$gainQ / $amp}]]]
puts [format "iq_imbalance_db = %.3f" [measure::db [expr {$gainI / $gainQ}]]]
puts [format "span_margin_ns = %.3f" [expr {1e9 * [dict get $run margin]}]]
puts [format "bank_offset_i_mv = %.3f" [expr {1e3 * ($bankOffsetI(A) - $bankOffsetI(B))}]]
puts [format "bank_offset_q_mv = %.3f" [expr {1e3 * ($bankOffsetQ(A) - $bankOffsetQ(B))}]]
puts [format "bank_gain_i_db = %.3f" [measure::db [expr {$gainIA / $gainIB}]]]
puts [format "bank_gain_q_db = %.3f" [measure::db [expr {$gainQA / $gainQB}]]]
puts [format "settle_i_mv = %.4f" [expr {1e3 * $largest(I)}]]
puts [format "settle_q_mv = %.4f" [expr {1e3 * $largest(Q)}]]
puts [format "settle_i_pct = %.3f" [expr {100 * $fraction(I)}]]
puts [format "settle_q_pct = %.3f" [expr {100 * $fraction(Q)}]]
puts [format "window_min_ps = %.1f" [expr {1e12 * [tcl::mathfunc::min {*}$widths]}]]
puts [format "window_max_ps = %.1f" [expr {1e12 * [tcl::mathfunc::max {*}$widths]}]]
puts [format "select_margin_ps = %.1f" [expr {1e12 * $selectMargin}]]
puts [format "reset_to_window_ps = %.1f" [expr {1e12 * $resetGap}]]
puts [format "reset_to_share_ps = %.1f" [expr {1e12 * $releaseGap}]]
