# ------------------------------------------------------------------------------
# cells.test: the F = 0 top cell against the product's
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc read_lines {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# Device and directive lines, with the cell's own name and comments taken out.
proc netlist_lines {path name} {
    set kept {}
    foreach line [read_lines $path] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s*\$.*$} $line {} line
        regsub -all {\s+} $line { } line
        regsub "^(\\.subckt|\\.ends) $name\\M" $line {\1 TOP} line
        lappend kept $line
    }
    return $kept
}

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test f0-1.1 {the F = 0 cell differs from the product only in the Gm2 inputs} -body {
    set product [netlist_lines [file join $root cells saccade_tank.spice] saccade_tank]
    set held    [netlist_lines [file join $root cells saccade_tank_f0.spice] saccade_tank_f0]
    set differences {}
    foreach a $product b $held {
        if {$a ne $b} {
            lappend differences [list $a $b]
        }
    }
    set differences
} -result [list [list \
    {XGM2 ERRP ERRN SRC NBIAS VDD VSS gm2_cell ratio={ratio}} \
    {XGM2 ERRN ERRN SRC NBIAS VDD VSS gm2_cell ratio={ratio}}]]

test f0-1.2 {the product's Gm2 cell takes the error pair in order} -body {
    lsearch -inline -regexp [netlist_lines [file join $root cells saccade_tank.spice] saccade_tank] {^XGM2 }
} -result {XGM2 ERRP ERRN SRC NBIAS VDD VSS gm2_cell ratio={ratio}}

cleanupTests
