# ------------------------------------------------------------------------------
# route.test: tests of the strap inductance estimate
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout route_inductance.tcl]
set cases  [file join $root tests cases route]

set temporary [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    route_test_[pid]]
file mkdir $temporary
configure -tmpdir $temporary

# inductance per side (nH) and coupling of a straps file
proc route {name} {
    global script cases temporary
    set output [file join $temporary $name.spice]
    file delete $output
    exec [info nameofexecutable] $script [file join $cases $name.straps] $output
    set channel [open $output r]
    set text [read $channel]
    close $channel
    file delete $output
    regexp {LRP\s+tpc\s+tp\s+\{route \* (\S+)n\}} $text -> self
    regexp {KR\s+LRP\s+LRN\s+(\S+)} $text -> coupling
    list $self $coupling
}

# ------------------------------------------------------------------------------
# Grover's formulas
# ------------------------------------------------------------------------------
# One branch 1 mm below the pin on a strap 10 um wide with the other strap
# 20 um away: 0.2 (ln(2 / 0.01126) + 0.5 + 0.2235 x 0.01126) = 1.1364 nH, and
# 0.2 (ln(50 + sqrt(2501)) - sqrt(1.0004) + 0.02) = 0.7250 nH mutual.

test route-self {a single branch takes the strip's self-inductance} -body {
    format %.4f [lindex [route single] 0]
} -result 1.1364

test route-coupling {the mutual inductance sets the coupling} -body {
    format %.3f [lindex [route single] 1]
} -result [format %.3f [expr {0.7250 / 1.1364}]]

test route-order {branches listed in either order give the same inductance} -body {
    expr {[route spread] eq [route reversed]}
} -result 1

test route-shares {spread branches see less than the farthest one alone} -body {
    expr {[lindex [route spread] 0] < 0.2 * 0.2 * (log(2 * 0.2 / 0.04126) + 0.5 + 0.2235 * 0.04126 / 0.2)}
} -result 1

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test route-garbled {an unparsed line fails} -body {
    route garbled
} -returnCodes error -match glob -result {*unparsed line*}

test route-missing {a missing straps file fails} -body {
    route absent
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
file delete -force $temporary
