# ------------------------------------------------------------------------------
# bench_times.tcl: wall time of each bench in a sign-off run
# ------------------------------------------------------------------------------
# Each run folder is made when its deck is written and its files are last
# touched when the post script ends, so the span of file times is the run's time.

set spec [lindex $argv 0]
if {$spec eq "" || ![file isdirectory $spec]} {
    puts stderr "bench_times: no sign-off run folder '$spec'"
    exit 1
}

puts [format "%-10s %5s %12s %12s" bench runs longest_s total_s]
foreach bench [lsort [glob -nocomplain -types d -directory $spec *]] {
    set runs    0
    set longest 0
    set total   0
    foreach run [glob -nocomplain -types d -directory $bench *] {
        set times {}
        foreach file [glob -nocomplain -types f -directory $run *] {
            lappend times [file mtime $file]
        }
        if {[llength $times] == 0} {
            continue
        }
        set span [expr {[tcl::mathfunc::max {*}$times] - [tcl::mathfunc::min {*}$times]}]
        incr runs
        incr total $span
        if {$span > $longest} {
            set longest $span
        }
    }
    puts [format "%-10s %5d %12d %12d" [file tail $bench] $runs $longest $total]
}
