# ------------------------------------------------------------------------------
# merge.test: tests of the finger folding of extracted netlists
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout merge_fingers.tcl]
set cases  [file join $root tests cases fingers]

set temporary [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    merge_test_[pid]]
file mkdir $temporary
configure -tmpdir $temporary

proc fold {name} {
    global script cases temporary
    set output [file join $temporary $name.out]
    file delete $output
    exec [info nameofexecutable] $script [file join $cases $name.spice] $output
    set channel [open $output r]
    set text [read $channel]
    close $channel
    file delete $output
    return $text
}

proc device {text width} {
    foreach line [split $text \n] {
        if {[string match X* $line] && [string match "* w=$width *" $line]} {
            return $line
        }
    }
    return ""
}

# ------------------------------------------------------------------------------
# Folding
# ------------------------------------------------------------------------------

test fingers-total {three fingers become one device of their total width} -body {
    device [fold extracted] 15
} -match glob -result {X0 A G B VSS sky130_fd_pr__nfet_01v8 * w=15 l=0.15 nf=3}

test fingers-areas {junction areas and perimeters are summed, swapped sides too} -body {
    set line [device [fold extracted] 15]
    regexp -inline -all {(?:ad|pd|as|ps)=\S+} $line
} -result {ad=4 pd=16 as=3 ps=12}

test fingers-lone {a lone device of another width stays apart} -body {
    device [fold extracted] 2
} -match glob -result {X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15 nf=1}

test fingers-kept {capacitors, resistors and the subcircuit lines are copied} -body {
    set text [fold extracted]
    list [string match "*Cw0 A VSS 1e-15*" $text] \
        [string match "*X4 A B VSS sky130_fd_pr__res_high_po_0p69 l=10*" $text] \
        [string match "*.subckt cell A B G VSS*" $text] [string match "*.ends cell*" $text]
} -result {1 1 1 1}

test fingers-capacitor {a MOS capacitor folds with m and per-finger areas} -body {
    device [fold capacitor] 3
} -result {X0 T G T VDD sky130_fd_pr__pfet_01v8 ad=0.5 pd=3.4 as=0.5 ps=3.4 w=3 l=0.15 m=4}

test fingers-transistor {a transistor beside it still folds with nf} -body {
    device [fold capacitor] 4
} -result {X4 A G T VDD sky130_fd_pr__pfet_01v8 ad=2 pd=8 as=2 ps=8 w=4 l=0.15 nf=2}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test fingers-garbled {an unparsed device field fails} -body {
    fold garbled
} -returnCodes error -match glob -result {*unparsed device field*}

test fingers-missing {a missing netlist fails} -body {
    fold absent
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
