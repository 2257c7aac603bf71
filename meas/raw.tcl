# ------------------------------------------------------------------------------
# raw.tcl: reader for ngspice raw files
# ------------------------------------------------------------------------------

namespace eval meas {
    variable header_limit 10000
}

# ------------------------------------------------------------------------------
# File
# ------------------------------------------------------------------------------

# Returns a dict with title, plotname, points, names and vectors (name to list).
proc meas::read_raw {path} {
    if {![file isfile $path]} {
        error "raw file $path not found"
    }
    set channel [open $path rb]
    try {
        set header [meas::read_header $channel $path]
        set count  [dict get $header variables]
        set points [dict get $header points]
        if {[dict get $header format] eq "binary"} {
            set values [meas::read_binary $channel $path $count $points]
        } else {
            set values [meas::read_ascii $channel $path $count $points]
        }
    } finally {
        close $channel
    }

    set columns [meas::split_columns $values $count $path]
    set vectors [dict create]
    foreach name [dict get $header names] column $columns {
        dict set vectors $name $column
    }
    set time [lindex [dict get $header names] 0]
    if {$time eq "time"} {
        meas::check_time [dict get $vectors time] $path
    }

    dict create \
        title    [dict get $header title] \
        plotname [dict get $header plotname] \
        points   $points \
        names    [dict get $header names] \
        vectors  $vectors
}

# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

proc meas::read_header {channel path} {
    variable header_limit

    set fields [dict create]
    set names  {}
    set format ""
    set in_variables 0
    for {set line_number 1} {$line_number <= $header_limit} {incr line_number} {
        if {[gets $channel line] < 0} {
            break
        }
        set line [string trimright $line "\r"]
        if {$line eq "Binary:"} {
            set format binary
            break
        }
        if {$line eq "Values:"} {
            set format ascii
            break
        }

        if {$in_variables && [regexp {^\s+(\d+)\s+(\S+)\s+(\S+)} $line -> index name]} {
            if {$index != [llength $names]} {
                error "$path: variable $name has index $index out of order"
            }
            lappend names $name
            continue
        }
        if {![regexp {^([A-Za-z][A-Za-z. ]*):(.*)$} $line -> key value]} {
            error "$path: garbled header line $line_number"
        }
        set value [string trim $value]
        if {$key eq "Variables"} {
            set in_variables 1
            # Older writers put the first variable on the same line.
            if {[regexp {^(\d+)\s+(\S+)\s+(\S+)} $value -> index name]} {
                if {$index != 0} {
                    error "$path: variable $name has index $index out of order"
                }
                lappend names $name
            }
            continue
        }
        if {$in_variables} {
            error "$path: garbled variable line $line_number"
        }
        dict set fields $key $value
    }
    if {$format eq ""} {
        error "$path: no Binary: or Values: line after the header"
    }

    foreach key {{No. Variables} {No. Points}} {
        if {![dict exists $fields $key]} {
            error "$path: header has no $key line"
        }
        set number [dict get $fields $key]
        if {![string is integer -strict $number] || $number < 1} {
            error "$path: header $key is not a positive count ($number)"
        }
    }
    set count  [dict get $fields {No. Variables}]
    set points [dict get $fields {No. Points}]
    if {[llength $names] != $count} {
        error "$path: header lists [llength $names] variables, expected $count"
    }
    if {[dict exists $fields Flags]} {
        set flags [string tolower [dict get $fields Flags]]
        if {"complex" in $flags} {
            error "$path: complex data is not supported"
        }
        if {"real" ni $flags} {
            error "$path: unknown flags $flags"
        }
    }

    set title    [expr {[dict exists $fields Title] ? [dict get $fields Title] : ""}]
    set plotname [expr {[dict exists $fields Plotname] ? [dict get $fields Plotname] : ""}]
    dict create format $format variables $count points $points names $names \
        title $title plotname $plotname
}

# ------------------------------------------------------------------------------
# Data
# ------------------------------------------------------------------------------

proc meas::read_binary {channel path count points} {
    set size [expr {8 * $count * $points}]
    set data [read $channel $size]
    if {[string length $data] != $size} {
        error "$path: truncated, [string length $data] of $size data bytes"
    }
    # ngspice writes nothing after the last point, so more bytes mean a header
    # that understates the points. Refuse them rather than drop part of the run.
    set extra [string length [read $channel]]
    if {$extra > 0} {
        error "$path: $extra data bytes beyond the $points points of the header"
    }
    binary scan $data q* values
    return $values
}

proc meas::read_ascii {channel path count points} {
    set tokens [regexp -all -inline {\S+} [read $channel]]
    set values {}
    set point 0
    set position 0
    foreach token $tokens {
        if {$position == 0} {
            if {$token ne $point} {
                error "$path: point $point is out of order in the Values section"
            }
        } elseif {[string is double -strict $token]} {
            lappend values [expr {double($token)}]
        } elseif {[string first , $token] >= 0} {
            error "$path: complex data is not supported"
        } else {
            error "$path: value $token of point $point is not a number"
        }
        if {[incr position] > $count} {
            set position 0
            if {[incr point] == $points} {
                break
            }
        }
    }
    if {$point < $points} {
        error "$path: truncated, $point of $points points"
    }
    set extra [expr {[llength $tokens] - $points * ($count + 1)}]
    if {$extra > 0} {
        error "$path: $extra entries beyond the $points points of the header"
    }
    return $values
}

# Splits point-major values into one list per variable and rejects NaN.
proc meas::split_columns {values count path} {
    set names  {}
    set setup  ""
    set body   ""
    set result ""
    for {set index 0} {$index < $count} {incr index} {
        lappend names value$index
        append setup  "set column$index {}\n"
        append body   "if {\$value$index != \$value$index} {error \"\$path: NaN in the data\"}\n"
        append body   "lappend column$index \$value$index\n"
        append result " \$column$index"
    }
    set script "$setup foreach {$names} \$values {\n$body}\nlist $result"
    apply [list {values path} $script] $values $path
}

proc meas::check_time {time path} {
    set previous [lindex $time 0]
    foreach value $time {
        if {$value < $previous} {
            error "$path: time decreases at $value s"
        }
        set previous $value
    }
}

# ------------------------------------------------------------------------------
# Vectors
# ------------------------------------------------------------------------------

# Finds a vector by name, also in the forms v(x) = x and i(x) = x#branch.
proc meas::vector {raw name} {
    set vectors [dict get $raw vectors]
    set name [string tolower $name]
    set candidates [list $name]
    if {[regexp {^v\((.+)\)$} $name -> node]} {
        lappend candidates $node
    }
    if {[regexp {^i\((.+)\)$} $name -> source]} {
        lappend candidates "$source#branch"
    }
    foreach candidate $candidates {
        foreach key [dict keys $vectors] {
            if {[string tolower $key] eq $candidate} {
                return [dict get $vectors $key]
            }
        }
    }
    error "raw data has no vector $name (has [join [dict get $raw names] {, }])"
}

# Returns a dict of the named vectors, under the names asked for.
proc meas::pick {raw names} {
    set result [dict create]
    foreach name $names {
        dict set result $name [meas::vector $raw $name]
    }
    return $result
}
