# ------------------------------------------------------------------------------
# support.tcl: raw file writer and synthetic bench waveforms
# ------------------------------------------------------------------------------

namespace eval support {
    variable pi      3.14159265358979323846
    variable seed    1
    variable carrier 2.44
    variable step    0.0102
    variable common  0.9
    variable noise   2e-5
    variable vdd     1.8
}

# ------------------------------------------------------------------------------
# Random steps
# ------------------------------------------------------------------------------

proc support::reseed {value} {
    variable seed
    set seed $value
}

# Times in ns from 0 to stop, each step 0.5 to 1.5 times the mean step.
proc support::time_grid {stop {mean ""}} {
    variable step
    variable seed
    if {$mean eq ""} {
        set mean $step
    }
    set times {0.0}
    set time 0.0
    set last [expr {$stop - 0.5 * $mean}]
    while {$time < $last} {
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        set time [expr {$time + $mean * (0.5 + $seed / 2147483648.0)}]
        lappend times $time
    }
    lset times end $stop
    return $times
}

# Uniform noise of the given peak for each time.
proc support::noise {times peak} {
    variable seed
    lmap time $times {
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        expr {$peak * ($seed / 1073741824.0 - 1.0)}
    }
}

# ------------------------------------------------------------------------------
# Raw file writer
# ------------------------------------------------------------------------------

# Writes columns (time first, in s) as ngspice does, binary or ascii.
proc support::write_raw {path names columns {format binary} {flags real}} {
    set count  [llength $names]
    set points [llength [lindex $columns 0]]
    set header "Title: synthetic bench\nDate: none\nPlotname: Transient Analysis\n"
    append header "Flags: $flags\nNo. Variables: $count\nNo. Points: $points\nVariables:\n"
    set index 0
    foreach name $names {
        set type voltage
        if {$index == 0} {
            set type time
        } elseif {[string match {i(*} $name]} {
            set type current
        }
        append header "\t$index\t$name\t$type\n"
        incr index
    }

    # point-major order
    set script "set values {}\nforeach"
    for {set index 0} {$index < $count} {incr index} {
        append script " value$index \[lindex \$columns $index\]"
    }
    append script " {\n    lappend values"
    for {set index 0} {$index < $count} {incr index} {
        append script " \$value$index"
    }
    append script "\n}\nreturn \$values"
    set values [apply [list columns $script] $columns]

    set channel [open $path wb]
    if {$format eq "binary"} {
        puts -nonewline $channel "${header}Binary:\n"
        puts -nonewline $channel [binary format q* $values]
    } else {
        puts -nonewline $channel "${header}Values:\n"
        set point 0
        set position 0
        foreach value $values {
            if {$position == 0} {
                puts -nonewline $channel [format " %d\t%.15e\n" $point $value]
            } else {
                puts -nonewline $channel [format "\t%.15e\n" $value]
            }
            incr position
            if {$position == $count} {
                puts -nonewline $channel "\n"
                set position 0
                incr point
            }
        }
    }
    close $channel
}

# ------------------------------------------------------------------------------
# Envelopes
# ------------------------------------------------------------------------------

# Start-up from the enable at 10 ns, then a reference step at 400 ns.
# Response: {first TAU}, {second ZETA WN} or {none}.
proc support::envelope {t final startup step response} {
    if {$t <= 10.0} {
        return 0.0
    }
    set value [expr {$final * (1.0 - exp(-($t - 10.0) / $startup))}]
    if {$t <= 400.0} {
        return $value
    }
    set x [expr {$t - 400.0}]
    switch -- [lindex $response 0] {
        first {
            set fraction [expr {1.0 - exp(-$x / [lindex $response 1])}]
        }
        second {
            lassign $response kind zeta natural
            set damped [expr {$natural * sqrt(1.0 - $zeta * $zeta)}]
            set fraction [expr {1.0 - exp(-$zeta * $natural * $x)
                * (cos($damped * $x) + $zeta / sqrt(1.0 - $zeta * $zeta) * sin($damped * $x))}]
        }
        default {
            set fraction 0.0
        }
    }
    expr {$value + $final * $step * $fraction}
}

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

# vco.raw in dir. Options: -startup TAU, -step SHARE, -response LIST,
# -final VOLTS, -hd3 DBC, -idd AMPS (as ngspice reports it), -swap BOOL,
# -names LIST, -labels LIST, -stop NS, -format binary|ascii, -seed N.
proc support::vco_case {dir args} {
    variable pi
    variable carrier
    variable common
    variable noise
    variable vdd
    set options [dict merge {
        -startup 30.0 -step 0.1 -response {first 40.0} -final 0.6 -hd3 ""
        -idd -5e-3 -swap 0 -names {time v(tp) v(tn) v(en) i(vdd)} -stop 700.0
        -format binary -seed 7
    } $args]
    support::reseed [dict get $options -seed]
    set times [support::time_grid [dict get $options -stop]]

    set third 0.0
    if {[dict get $options -hd3] ne ""} {
        set third [expr {pow(10.0, [dict get $options -hd3] / 20.0)}]
    }
    set final    [dict get $options -final]
    set startup  [dict get $options -startup]
    set step     [dict get $options -step]
    set response [dict get $options -response]
    set idd      [dict get $options -idd]
    set sign     [expr {[dict get $options -swap] ? -1.0 : 1.0}]

    set tp {}
    set tn {}
    set enable {}
    set supply {}
    foreach t $times error [support::noise $times $noise] {
        set phase [expr {2.0 * $pi * $carrier * $t}]
        set amplitude [support::envelope $t $final $startup $step $response]
        set vd [expr {$sign * ($amplitude * (sin($phase) + $third * sin(3.0 * $phase + 0.7))
            + $error)}]
        lappend tp     [expr {$common + 0.5 * $vd}]
        lappend tn     [expr {$common - 0.5 * $vd}]
        lappend enable [expr {$vdd * min(1.0, max(0.0, $t - 9.5))}]
        lappend supply [expr {$idd * (1.0 + 0.2 * sin(2.0 * $phase))}]
    }
    set columns [dict create time [support::seconds $times] v(tp) $tp v(tn) $tn \
        v(en) $enable i(vdd) $supply]
    support::write_selected [file join $dir vco.raw] $columns $options
}

# tuning.raw in dir. Each code, in order 0 to 3, holds, ramps and holds, the
# ramps alternating up and down. Laws: per code {f_at_0p2 f_at_1p6} in MHz.
# Amplitudes: per code {a_start a_end} in V.
proc support::tuning_case {dir laws amplitudes args} {
    variable pi
    variable common
    variable noise
    variable vdd
    set options [dict merge {
        -startup 20.0 -hold 35.0 -ramp 80.0 -low 0.2 -high 1.6
        -names {time v(tp) v(tn) v(vtune) v(b0) v(b1)} -format binary -seed 11
    } $args]
    support::reseed [dict get $options -seed]
    set hold [dict get $options -hold]
    set ramp [dict get $options -ramp]
    set low  [dict get $options -low]
    set high [dict get $options -high]

    # schedule: code, start, ramp start, ramp end, end, direction
    set schedule {}
    set time [dict get $options -startup]
    for {set code 0} {$code < 4} {incr code} {
        set start [expr {$code == 0 ? 0.0 : $time}]
        set ramp_start [expr {$time + $hold}]
        set ramp_end   [expr {$ramp_start + $ramp}]
        set time       [expr {$ramp_end + $hold}]
        lappend schedule [list $code $start $ramp_start $ramp_end $time [expr {$code % 2}]]
    }
    set times [support::time_grid $time]

    set tp {}
    set tn {}
    set tuning {}
    set bit0 {}
    set bit1 {}
    set phase 0.0
    set previous_t 0.0
    set previous_f ""
    set entry 0
    foreach t $times error [support::noise $times $noise] {
        while {$t > [lindex $schedule $entry 4] && $entry < 3} {
            incr entry
        }
        lassign [lindex $schedule $entry] code start ramp_start ramp_end end down
        set position [expr {min(1.0, max(0.0, ($t - $ramp_start) / ($ramp_end - $ramp_start)))}]
        set vtune [expr {$down ? $high - ($high - $low) * $position : $low + ($high - $low) * $position}]
        lassign [lindex $laws $code] f_low f_high
        set frequency [expr {1e-3 * ($f_low + ($f_high - $f_low) * ($vtune - $low) / ($high - $low))}]
        lassign [lindex $amplitudes $code] a_start a_end
        set amplitude [expr {$a_start + ($a_end - $a_start) * $position}]
        if {$t < [dict get $options -startup]} {
            set amplitude [expr {$amplitude * (1.0 - exp(-$t / 3.0))}]
        }

        # phase from the trapezoid of the frequency, exact for a linear ramp
        if {$previous_f ne ""} {
            set phase [expr {$phase + $pi * ($frequency + $previous_f) * ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_f $frequency

        # bank bits move over 0.2 ns at the start of the code
        set edge [expr {$code == 0 ? 1.0 : min(1.0, max(0.0, ($t - $start) / 0.2))}]
        set previous_code [expr {max(0, $code - 1)}]
        set vd [expr {$amplitude * sin($phase) + $error}]
        lappend tp     [expr {$common + 0.5 * $vd}]
        lappend tn     [expr {$common - 0.5 * $vd}]
        lappend tuning $vtune
        lappend bit0   [expr {$vdd * (($code & 1) * $edge + ($previous_code & 1) * (1.0 - $edge))}]
        lappend bit1   [expr {$vdd * ((($code >> 1) & 1) * $edge
            + (($previous_code >> 1) & 1) * (1.0 - $edge))}]
    }
    set columns [dict create time [support::seconds $times] v(tp) $tp v(tn) $tn \
        v(vtune) $tuning v(b0) $bit0 v(b1) $bit1]
    support::write_selected [file join $dir tuning.raw] $columns $options
    return $schedule
}

# pushing.raw in dir: the supply steps by -supply_step at -at ns with a 1 ns
# edge, and the frequency follows by -pushing MHz/V. -kicks adds frequency
# offsets over spans, as a list of {from to MHz}.
proc support::pushing_case {dir args} {
    variable pi
    variable carrier
    variable common
    variable noise
    variable vdd
    set options [dict merge {
        -stop 160.0 -at 80.0 -supply_step 0.05 -pushing 20.0 -kicks {}
        -names {time v(tp) v(tn) v(vdd)} -format binary -seed 5
    } $args]
    support::reseed [dict get $options -seed]
    set times [support::time_grid [dict get $options -stop]]

    set tp {}
    set tn {}
    set supplies {}
    set phase 0.0
    set previous_t 0.0
    set previous_f ""
    set at [dict get $options -at]
    set supply_step [dict get $options -supply_step]
    set pushing [dict get $options -pushing]
    set kicks [dict get $options -kicks]
    foreach t $times error [support::noise $times $noise] {
        set edge [expr {min(1.0, max(0.0, $t - $at + 0.5))}]
        set supply [expr {$vdd + $supply_step * $edge}]
        set frequency [expr {$carrier + 1e-3 * $pushing * ($supply - $vdd)}]
        if {$previous_f ne ""} {
            set phase [expr {$phase + $pi * ($frequency + $previous_f) * ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_f $frequency

        # Integrate kicks exactly. A trapezoid across a kick's edge shifts the
        # nearest crossings by enough to show in a 40 ns frequency.
        set kicked $phase
        foreach kick $kicks {
            lassign $kick from to offset
            set kicked [expr {$kicked + 2e-3 * $pi * $offset * max(0.0, min($t, $to) - $from)}]
        }
        set vd [expr {0.6 * sin($kicked) + $error}]
        lappend tp       [expr {$common + 0.5 * $vd}]
        lappend tn       [expr {$common - 0.5 * $vd}]
        lappend supplies $supply
    }
    set columns [dict create time [support::seconds $times] v(tp) $tp v(tn) $tn \
        v(vdd) $supplies]
    support::write_selected [file join $dir pushing.raw] $columns $options
}

# Rewrites the header of a raw file to declare fewer points than it holds.
proc support::understate_points {path dropped} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    if {![regexp -indices {No\. Points: (\d+)\n} $data -> digits]} {
        error "$path has no No. Points line"
    }
    set points [string range $data {*}$digits]
    set data [string replace $data {*}$digits [expr {$points - $dropped}]]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}

proc support::seconds {times} {
    lmap time $times {expr {$time * 1e-9}}
}

# Writes the columns named by -names, under the names in -labels if given.
proc support::write_selected {path columns options} {
    set names [dict get $options -names]
    set labels $names
    if {[dict exists $options -labels]} {
        set labels [dict get $options -labels]
    }
    support::write_raw $path $labels [lmap name $names {dict get $columns $name}] \
        [dict get $options -format]
}

# ------------------------------------------------------------------------------
# Post scripts
# ------------------------------------------------------------------------------

# Runs a post script on a run folder. Returns a dict of status, figures (name
# to list of values, in order) and error (the stderr text).
proc support::run_post {script dir {vdd 1.8}} {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR)    $dir
    set ::env(SIGNOFF_VDD)    $vdd
    set ::env(SIGNOFF_CORNER) tt
    set errors [file join [tcltest::temporaryDirectory] post_stderr.txt]
    set status 0
    try {
        set output [exec [info nameofexecutable] $script 2> $errors]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        array unset ::env SIGNOFF_*
        array set ::env $saved
    }
    set channel [open $errors r]
    set error_text [read $channel]
    close $channel
    file delete $errors

    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    dict create status $status figures $figures error $error_text output $output
}
