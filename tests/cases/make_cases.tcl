# ------------------------------------------------------------------------------
# make_cases.tcl: writes the damaged raw files kept in tests/cases
# ------------------------------------------------------------------------------

package require tcltest 2

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] support.tcl]

proc read_bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

proc write_bytes {path data} {
    file mkdir [file dirname $path]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}

# short intact file to damage
set work [file join $here intact]
file mkdir $work
support::vco_case $work -stop 2.0
set intact [read_bytes [file join $work vco.raw]]
file delete -force $work
set data_start [expr {[string first "Binary:\n" $intact] + 8}]

# data cut short in the middle of a point
set cut [expr {$data_start + ([string length $intact] - $data_start) / 2 + 3}]
write_bytes [file join $here truncated vco.raw] [string range $intact 0 $cut-1]

# header line overwritten with binary bytes
set garbled [string map [list "No. Variables: 5\n" "No\x8f\x02\x00\x7f\xd3ables\x01\n"] $intact]
write_bytes [file join $here garbled vco.raw] $garbled

# variable count that disagrees with the list
write_bytes [file join $here miscounted vco.raw] \
    [string map [list "No. Variables: 5\n" "No. Variables: 7\n"] $intact]

# complex data
write_bytes [file join $here complex vco.raw] \
    [string map [list "Flags: real\n" "Flags: complex\n"] $intact]

# header that declares fewer points than the data holds
set trailing [file join $here trailing vco.raw]
write_bytes $trailing $intact
support::understate_points $trailing 10
