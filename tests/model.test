# ------------------------------------------------------------------------------
# model.test: tests of the block fits and the model bench's procedures
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require meas 1.0
source [file join $root benches model.tcl]

set temporary [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    model_test_[pid]]
file mkdir $temporary
configure -tmpdir $temporary

customMatch within {apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && $actual ne "nan"
          && abs($actual - $value) <= $tolerance}
}}}

customMatch all_within {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach pair $expected value $actual {
        lassign $pair target tolerance
        if {![string is double -strict $value] || abs($value - $target) > $tolerance} {
            return 0
        }
    }
    return 1
}}}

# ------------------------------------------------------------------------------
# Test signals
# ------------------------------------------------------------------------------

set step 0.05

# Uniform grid of count points from zero.
proc grid {count} {
    global step
    set times {}
    for {set k 0} {$k < $count} {incr k} {
        lappend times [expr {$k * $step}]
    }
    return $times
}

# Step from low to high at a time, on the grid.
proc step_input {times at low high} {
    lmap time $times {expr {$time < $at ? $low : $high}}
}

# ------------------------------------------------------------------------------
# Primitives
# ------------------------------------------------------------------------------

test fit-1.1 {lag of a unit step follows 1 - exp(-t/tau)} -body {
    set times [grid 400]
    set output [meas::lag [step_input $times 1.0 0.0 1.0] $step 3.0]
    # one tau after the step, read at 4 ns
    lindex $output 80
} -match within -result {0.6321 0.01}

test fit-1.2 {pole pair settles to its input with the expected overshoot} -body {
    set times [grid 2000]
    set output [meas::pole_pair [step_input $times 1.0 0.0 1.0] $step 1.0 0.2]
    list [lindex $output end] [tcl::mathfunc::max {*}$output]
} -match all_within -result {{1.0 1e-4} {1.527 0.005}}

test fit-1.3 {running integral of a constant is a ramp} -body {
    lindex [meas::running_integral [lrepeat 201 2.0] $step] end
} -match within -result {20.0 1e-9}

test fit-1.4 {least squares recovers a known combination} -body {
    set times [grid 100]
    set ones [lrepeat 100 1.0]
    set square [lmap time $times {expr {$time * $time}}]
    set y [lmap time $times {expr {0.5 - 2.0 * $time + 3.0 * $time * $time}}]
    lassign [meas::least_squares [list $ones $times $square] $y] coefficients rms
    concat $coefficients $rms
} -match all_within -result {{0.5 1e-9} {-2.0 1e-9} {3.0 1e-9} {0.0 1e-9}}

test fit-1.5 {least squares on dependent columns is an error} -body {
    set times [grid 50]
    set twice [lmap time $times {expr {2.0 * $time}}]
    meas::least_squares [list $times $twice] $times
} -returnCodes error -match glob -result {*singular*}

test fit-1.6 {line fit, and an error over one x value} -body {
    concat [meas::line_fit {1.0 2.0 4.0} {3.0 5.0 9.0}] \
        [catch {meas::line_fit {1.0 1.0} {2.0 3.0}}]
} -match all_within -result {{2.0 1e-9} {1.0 1e-9} {1 0}}

test fit-1.7 {period means remove the carrier} -body {
    set t {}
    set y {}
    for {set k 0} {$k <= 4000} {incr k} {
        set time [expr {$k * 0.005}]
        lappend t $time
        lappend y [expr {0.25 + 0.1 * sin(2.0 * 3.14159265358979 * 2.44 * $time)}]
    }
    set means [meas::period_means $t $y 2.0 18.0 0.5 [expr {1.0 / 2.44}]]
    list [tcl::mathfunc::min {*}$means] [tcl::mathfunc::max {*}$means]
} -match all_within -result {{0.25 1e-4} {0.25 1e-4}}

test fit-1.8 {period means outside the run are an error} -body {
    meas::period_means {0.0 1.0 2.0} {0.0 0.0 0.0} 0.1 1.9 0.1 0.5
} -returnCodes error -match glob -result {*outside the run*}

# ------------------------------------------------------------------------------
# Block fits on responses with a known answer
# ------------------------------------------------------------------------------

test fit-2.1 {lag fit recovers tau, gain and offset} -body {
    set times [grid 800]
    set input [step_input $times 5.0 0.6 0.66]
    set output [lmap value [meas::lag $input $step 2.5] {expr {1.1 - 0.4 * $value}}]
    set result [meas::fit_lag $input $output $step]
    list [dict get $result tau] [dict get $result gain] [dict get $result offset]
} -match all_within -result {{2.5 0.01} {-0.4 1e-4} {1.1 1e-4}}

test fit-2.2 {lag fit tells a fast block from a slow one} -body {
    set times [grid 800]
    set input [step_input $times 5.0 0.0 1.0]
    lmap tau {0.8 12.0} {
        dict get [meas::fit_lag $input [meas::lag $input $step $tau] $step] tau
    }
} -match all_within -result {{0.8 0.01} {12.0 0.05}}

test fit-2.3 {lag fit on unequal lengths is an error} -body {
    meas::fit_lag [lrepeat 20 0.0] [lrepeat 21 0.0] $step
} -returnCodes error -match glob -result {*equal*}

test fit-2.4 {integrator fit recovers rate, proportional term, pole pair and offset} -body {
    set times [grid 1200]
    set input [step_input $times 3.0 0.0 -0.005]
    set negative [lmap value $input {expr {-$value}}]
    set ramp [meas::pole_pair [meas::running_integral $negative $step] $step 1.5 0.25]
    set direct [meas::pole_pair $negative $step 1.5 0.25]
    set output [lmap r $ramp d $direct {expr {0.9 + 0.4 * $r + 1.8 * $d}}]
    set result [meas::fit_integrator $input $output $step]
    lmap key {rate proportional tau damping offset} {dict get $result $key}
} -match all_within -result {{0.4 0.004} {1.8 0.02} {1.5 0.02} {0.25 0.005} {0.9 1e-4}}

test fit-2.5 {integrator fit keeps the sign of the rate} -body {
    set times [grid 1200]
    set input [step_input $times 3.0 0.0 0.005]
    set negative [lmap value $input {expr {-$value}}]
    set ramp [meas::pole_pair [meas::running_integral $negative $step] $step 1.0 0.5]
    set output [lmap r $ramp {expr {0.8 + 0.3 * $r}}]
    set result [meas::fit_integrator $input $output $step]
    list [dict get $result rate] [dict get $result proportional]
} -match all_within -result {{0.3 0.003} {0.0 0.01}}

test fit-2.6 {mode fit recovers two shared modes in either input order} -body {
    set coarse 0.2
    set times [lmap k [grid 600] {expr {$k * $coarse / $step}}]
    set sense [step_input $times 20.0 1.15 1.17]
    set reference [step_input $times 70.0 0.6 0.66]
    set output {}
    foreach s [meas::lag $sense $coarse 3.0] S [meas::lag $sense $coarse 15.0] \
            r [meas::lag $reference $coarse 3.0] R [meas::lag $reference $coarse 15.0] {
        lappend output [expr {0.15 * $s + 0.3 * $S + 0.05 * $r - 0.24 * $R}]
    }
    set forward [meas::fit_modes [list $sense $reference] $output $coarse]
    set backward [meas::fit_modes [list $reference $sense] $output $coarse]
    concat [dict get $forward tau_fast] [dict get $forward tau_slow] \
        {*}[dict get $forward gains] {*}[dict get $backward gains]
} -match all_within -result {
    {3.0 0.05} {15.0 0.2} {0.15 0.005} {0.3 0.005} {0.05 0.005} {-0.24 0.005}
    {0.05 0.005} {-0.24 0.005} {0.15 0.005} {0.3 0.005}
}

test fit-2.7 {mode fit on an input of another length is an error} -body {
    meas::fit_modes [list [lrepeat 30 0.0] [lrepeat 29 0.0]] [lrepeat 30 0.0] $step
} -returnCodes error -match glob -result {*as long as*}

# ------------------------------------------------------------------------------
# Bench procedures
# ------------------------------------------------------------------------------

test bench-1.1 {crossing of a line in both directions} -body {
    list [model::crossing 0.8 -5.0 0.9 5.0 0.0] [model::crossing 0.9 5.0 0.8 -5.0 0.0]
} -match all_within -result {{0.85 1e-12} {0.85 1e-12}}

test bench-1.2 {crossing between equal values is an error} -body {
    model::crossing 0.8 1.0 0.9 1.0 0.0
} -returnCodes error -match glob -result {*no crossing*}

test bench-1.3 {first time the envelope reaches a level} -body {
    set envelope [dict create t {10.0 12.0 14.0 16.0} a {0.01 0.05 0.30 0.60}]
    list [model::first_time $envelope 0.03] [model::first_time $envelope 0.45]
} -match all_within -result {{11.0 1e-12} {15.0 1e-12}}

test bench-1.4 {an envelope that never starts is an error} -body {
    model::first_time [dict create t {10.0 12.0} a {0.01 0.02}] 0.3
} -returnCodes error -match glob -result {*never reaches*}

test bench-1.5 {stimulus of the vco bench} -body {
    set stimulus [model::stimulus]
    list [dict get $stimulus level] [dict get $stimulus stop] \
        [string match pwl(* [dict get $stimulus pwl]]
} -result {0.6 700n 1}

test bench-1.6 {top cell parameters, wire loads and instance settings} -body {
    set path [makeFile {} top.spice]
    set instances [model::top_cell $path]
    set text [model::read_file $path]
    list [regexp -line {^CWEP errp 0 } $text] [regexp -line {^CWSRC src 0 } $text] \
        [lsort [dict keys $instances]]
} -result {1 1 {bias gm2_cell integrator vco_core}}

test bench-1.7 {operating point balances the model's equations} -body {
    set fit [dict create tank_k 200.0 tank_knee 1e-4 tail_vctrl 0.88 tail_i 2.1e-3 \
        tail_gm 0.015 tail_curve 0.0 det_venv 1.15 det_k 0.36 err_gain 0.45 amp_null 0.61 \
        int_offset -1e-3 gm2_balance 1e-3 gm2_gain 0.03 fscale 1.0]
    set point [model::operating_point $fit]
    dict with point {}
    list [expr {$tail + $gm2}] [expr {$amplitude / 200.0 + 1e-4}] \
        [expr {0.45 * ($envelope - 1.15)}] $error \
        [expr {2.1e-3 + 0.015 * ($vctrl - 0.88)}] $tail
} -match all_within -result {
    {3.0500e-3 1e-3} {3.0500e-3 1e-3} {-1e-3 1e-12} {-1e-3 1e-12} {2.0e-3 1e-3} {2.0e-3 1e-3}
}

test bench-1.8 {deck with an unfilled placeholder is an error} -body {
    set model::run [dict create dir $temporary header h netlist n top t instances {}]
    model::deck loop {}
} -returnCodes error -match glob -result {*unfilled placeholder*}

cleanupTests
file delete -force $temporary
