# Runs every tests/*.test in its own tclsh and sums the results

set here [file dirname [file normalize [info script]]]

# Failing tests that are known and accepted for now, as FILE:TEST
set known_misses {}

set passed 0
set failed 0
set skipped 0
set unexpected {}

foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    catch {exec [info nameofexecutable] $file 2>@1} output

    # A file that dies before its summary counts as one failure
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output - total filePassed fileSkipped fileFailed]} {
        puts "$name: no summary\n$output"
        incr failed
        lappend unexpected $name
        continue
    }
    incr passed $filePassed
    incr skipped $fileSkipped
    incr failed $fileFailed

    set misses [regexp -all -inline -line {^==== (\S+) FAILED} $output]
    foreach {- test} $misses {
        if {"$name:$test" ni $known_misses} {
            lappend unexpected $name:$test
        }
    }
    if {$fileFailed && [llength $misses] / 2 != $fileFailed} {
        lappend unexpected $name
    }
    if {$fileFailed} {
        puts $output
    }
}

set summary "$passed passed, $failed failed"
if {$skipped} {
    append summary ", $skipped skipped"
}
puts $summary
exit [expr {[llength $unexpected] > 0}]
