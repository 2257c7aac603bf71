# ------------------------------------------------------------------------------
# all.tcl: runs every test file and sums the results
# ------------------------------------------------------------------------------

package require tcltest 2

set here [file dirname [file normalize [info script]]]

# accepted failures
set listed {}
set channel [open [file join $here known_misses.txt] r]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line ne "" && ![string match #* $line]} {
        lappend listed $line
    }
}
close $channel

# Each file runs in its own tclsh, as tcltest::runAllTests does, so that the
# names of failed tests can be read from its report.
set passed  0
set failed  0
set skipped 0
set failures {}
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $file]
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output

    set totals [regexp -inline -line \
        {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output]
    if {$totals eq ""} {
        puts "$name: no test report, counted as one failure"
        incr failed
        lappend failures $name
        continue
    }
    lassign $totals -> total file_passed file_skipped file_failed
    incr passed  $file_passed
    incr skipped $file_skipped
    incr failed  $file_failed
    set named [regexp -all -inline -line {^==== (\S+) FAILED$} $output]
    foreach {-> test} $named {
        lappend failures $test
    }
    if {[llength $named] / 2 < $file_failed} {
        lappend failures $name
    }
}

set unlisted 0
foreach test [lsort -unique $failures] {
    if {$test in $listed} {
        puts "listed miss: $test"
    } else {
        puts "failed: $test"
        incr unlisted
    }
}

puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$unlisted > 0 ? 1 : 0}]
