# ------------------------------------------------------------------------------
# wave.tcl: crossings, means, envelope and Fourier terms
# ------------------------------------------------------------------------------
#
# Times are in ns throughout. Samples are piecewise linear between points.

namespace eval meas {
    variable pi          3.14159265358979323846
    variable window_slop 1e-3
    variable hysteresis  1e-3
}

# ------------------------------------------------------------------------------
# Sample access
# ------------------------------------------------------------------------------

# Linear interpolation, holding the end values outside the samples.
proc meas::value_at {t y x} {
    set index [lsearch -sorted -real -bisect $t $x]
    if {$index < 0} {
        return [lindex $y 0]
    }
    if {$index >= [llength $t] - 1} {
        return [lindex $y end]
    }
    set t0 [lindex $t $index]
    set t1 [lindex $t $index+1]
    set y0 [lindex $y $index]
    if {$t1 <= $t0} {
        return $y0
    }
    set y1 [lindex $y $index+1]
    expr {$y0 + ($y1 - $y0) * ($x - $t0) / ($t1 - $t0)}
}

proc meas::check_window {t from to what} {
    variable window_slop
    if {$to <= $from} {
        error "empty window $from to $to ns for $what"
    }
    if {[llength $t] < 2 || $from < [lindex $t 0] - $window_slop
            || $to > [lindex $t end] + $window_slop} {
        error "window $from to $to ns for $what is outside the run\
               ([lindex $t 0] to [lindex $t end] ns)"
    }
}

# Trapezoid integral of the piecewise-linear signal over from..to.
proc meas::integral {t y from to} {
    set first [expr {[lsearch -sorted -real -bisect $t $from] + 1}]
    set last  [lsearch -sorted -real -bisect $t $to]
    set previous_t $from
    set previous_y [meas::value_at $t $y $from]
    set sum 0.0
    if {$first <= $last} {
        foreach time [lrange $t $first $last] value [lrange $y $first $last] {
            set sum [expr {$sum + 0.5 * ($value + $previous_y) * ($time - $previous_t)}]
            set previous_t $time
            set previous_y $value
        }
    }
    set value [meas::value_at $t $y $to]
    expr {$sum + 0.5 * ($value + $previous_y) * ($to - $previous_t)}
}

# Time-weighted mean over from..to, which must lie inside the run.
proc meas::mean {t y from to {what signal}} {
    meas::check_window $t $from $to $what
    expr {[meas::integral $t $y $from $to] / ($to - $from)}
}

# Extremes over from..to, counting the interpolated end values.
proc meas::extremes {t y from to} {
    set first [expr {[lsearch -sorted -real -bisect $t $from] + 1}]
    set last  [lsearch -sorted -real -bisect $t $to]
    set values [list [meas::value_at $t $y $from] [meas::value_at $t $y $to]]
    if {$first <= $last} {
        lappend values {*}[lrange $y $first $last]
    }
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# Rising zero crossings, counted only between excursions beyond -h and +h so
# that noise near zero amplitude adds none. Returns crossing times and, for
# each, the index of the first sample after it.
proc meas::crossing_scan {t y {h ""}} {
    variable hysteresis
    if {$h eq ""} {
        set h $hysteresis
    }
    set low [expr {-$h}]
    set times   {}
    set indices {}
    set armed 0
    set candidate_time  ""
    set candidate_index ""
    set index 0
    set previous_t [lindex $t 0]
    set previous_y [lindex $y 0]
    foreach time $t value $y {
        if {$value < $low} {
            set armed 1
        } elseif {$armed} {
            if {$previous_y < 0.0 && $value >= 0.0} {
                set candidate_time [expr {$previous_t
                    - $previous_y * ($time - $previous_t) / ($value - $previous_y)}]
                set candidate_index $index
            }
            if {$value > $h} {
                lappend times   $candidate_time
                lappend indices $candidate_index
                set armed 0
            }
        }
        set previous_t $time
        set previous_y $value
        incr index
    }
    list $times $indices
}

proc meas::rising_crossings {t y {h ""}} {
    lindex [meas::crossing_scan $t $y $h] 0
}

# Crossings that fall inside from..to.
proc meas::crossings_in {crossings from to} {
    set first [expr {[lsearch -sorted -real -bisect $crossings $from] + 1}]
    if {$first > 0 && [lindex $crossings $first-1] == $from} {
        incr first -1
    }
    set last [lsearch -sorted -real -bisect $crossings $to]
    lrange $crossings $first $last
}

# Whole cycles between the first and last crossing over their time, or nan.
proc meas::frequency {crossings from to} {
    set inside [meas::crossings_in $crossings $from $to]
    if {[llength $inside] < 2} {
        return nan
    }
    expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}
}

# ------------------------------------------------------------------------------
# Envelope
# ------------------------------------------------------------------------------

# Peak of each cycle between successive rising crossings, refined by a
# parabola through the largest sample and its neighbours. Spans without a
# cycle (before start-up, or after the oscillation stops) are cut into pieces
# of one period, each taking the largest magnitude in it. Returns a dict with
# the point lists t and a and the run limits start and end.
proc meas::envelope {t y {h ""}} {
    lassign [meas::crossing_scan $t $y $h] times indices
    set start [lindex $t 0]
    set end   [lindex $t end]

    # typical period
    set periods {}
    foreach from [lrange $times 0 end-1] to [lrange $times 1 end] {
        lappend periods [expr {$to - $from}]
    }
    if {[llength $periods] > 0} {
        set period [lindex [lsort -real $periods] [expr {[llength $periods] / 2}]]
    } else {
        set period 1.0
    }
    set long_cycle [expr {4.0 * $period}]
    set long_edge  [expr {1.5 * $period}]

    set points_t {}
    set points_a {}
    set cycle_count [llength $periods]

    # head before the first cycle
    if {$cycle_count == 0} {
        meas::quiet_span $t $y $start $end 0 [expr {[llength $t] - 1}] $period \
            points_t points_a
    } elseif {[lindex $times 0] - $start > $long_edge} {
        meas::quiet_span $t $y $start [lindex $times 0] 0 [lindex $indices 0] $period \
            points_t points_a
    }

    # cycles
    for {set cycle 0} {$cycle < $cycle_count} {incr cycle} {
        set from       [lindex $times $cycle]
        set to         [lindex $times $cycle+1]
        set from_index [lindex $indices $cycle]
        set to_index   [lindex $indices $cycle+1]
        if {$to - $from > $long_cycle} {
            meas::quiet_span $t $y $from $to $from_index $to_index $period \
                points_t points_a
            continue
        }
        set samples [lrange $y $from_index $to_index-1]
        set peak    [tcl::mathfunc::max {*}$samples]
        set index   [expr {$from_index + [lsearch -exact -real $samples $peak]}]
        lassign [meas::parabola_peak $t $y $index] peak_t peak_a
        lappend points_t $peak_t
        lappend points_a $peak_a
    }

    # tail after the last cycle
    if {$cycle_count > 0 && $end - [lindex $times end] > $long_edge} {
        meas::quiet_span $t $y [lindex $times end] $end [lindex $indices end] \
            [expr {[llength $t] - 1}] $period points_t points_a
    }

    dict create t $points_t a $points_a start $start end $end
}

# Vertex of the parabola through samples index-1, index and index+1, with
# unequal spacing. Falls back to the sample where the fit is not a maximum.
proc meas::parabola_peak {t y index} {
    set tm [lindex $t $index]
    set ym [lindex $y $index]
    if {$index < 1 || $index >= [llength $t] - 1} {
        return [list $tm $ym]
    }
    set t0 [lindex $t $index-1]
    set t2 [lindex $t $index+1]
    set y0 [lindex $y $index-1]
    set y2 [lindex $y $index+1]
    set left  [expr {$tm - $t0}]
    set right [expr {$t2 - $tm}]
    if {$left <= 0.0 || $right <= 0.0} {
        return [list $tm $ym]
    }
    set slope_left  [expr {($ym - $y0) / $left}]
    set slope_right [expr {($y2 - $ym) / $right}]
    set curvature   [expr {($slope_right - $slope_left) / ($left + $right)}]
    if {$curvature >= 0.0} {
        return [list $tm $ym]
    }
    set slope  [expr {$slope_left + $curvature * $left}]
    set offset [expr {-$slope / (2.0 * $curvature)}]
    if {$offset < -$left || $offset > $right} {
        return [list $tm $ym]
    }
    list [expr {$tm + $offset}] [expr {$ym - $slope * $slope / (4.0 * $curvature)}]
}

# Largest magnitude in each period-long piece of a span with no cycle.
proc meas::quiet_span {t y from to from_index to_index period points_t_name points_a_name} {
    upvar 1 $points_t_name points_t $points_a_name points_a
    set pieces [expr {max(1, int(round(($to - $from) / $period)))}]
    set width  [expr {($to - $from) / double($pieces)}]
    set index  $from_index
    for {set piece 0} {$piece < $pieces} {incr piece} {
        set piece_end    [expr {$from + ($piece + 1) * $width}]
        set piece_middle [expr {$from + ($piece + 0.5) * $width}]
        set magnitudes [list [expr {abs([meas::value_at $t $y $piece_middle])}]]
        while {$index <= $to_index && [lindex $t $index] <= $piece_end} {
            lappend magnitudes [expr {abs([lindex $y $index])}]
            incr index
        }
        lappend points_t $piece_middle
        lappend points_a [tcl::mathfunc::max {*}$magnitudes]
    }
}

proc meas::envelope_at {envelope x} {
    meas::value_at [dict get $envelope t] [dict get $envelope a] $x
}

# Time-weighted mean of the envelope over from..to, inside the run.
proc meas::envelope_mean {envelope from to {what envelope}} {
    meas::check_window [list [dict get $envelope start] [dict get $envelope end]] \
        $from $to $what
    set integral [meas::integral [dict get $envelope t] [dict get $envelope a] $from $to]
    expr {$integral / ($to - $from)}
}

# Envelope points after a time, led by the interpolated value at that time.
proc meas::envelope_after {envelope from} {
    set t [dict get $envelope t]
    set a [dict get $envelope a]
    set first [expr {[lsearch -sorted -real -bisect $t $from] + 1}]
    list [linsert [lrange $t $first end] 0 $from] \
         [linsert [lrange $a $first end] 0 [meas::value_at $t $a $from]]
}

# Envelope points before a time, closed by the interpolated value at that time.
proc meas::envelope_before {envelope to} {
    set t [dict get $envelope t]
    set a [dict get $envelope a]
    set last [lsearch -sorted -real -bisect $t $to]
    if {$last >= 0 && [lindex $t $last] == $to} {
        incr last -1
    }
    list [linsert [lrange $t 0 $last] end $to] \
         [linsert [lrange $a 0 $last] end [meas::value_at $t $a $to]]
}

# ------------------------------------------------------------------------------
# Fourier terms
# ------------------------------------------------------------------------------

# Exact integral of y(t) exp(-j omega (t - from)) over from..to for the
# piecewise-linear signal. Returns {real imaginary}.
#
# The per-segment terms y E / (j omega) telescope, which leaves the end values
# and the slope term sum m (E1 - E0) / omega^2.
proc meas::fourier {t y from to omega} {
    set first [expr {[lsearch -sorted -real -bisect $t $from] + 1}]
    set last  [lsearch -sorted -real -bisect $t $to]
    set times  [list $from]
    set values [list [meas::value_at $t $y $from]]
    if {$first <= $last} {
        lappend times  {*}[lrange $t $first $last]
        lappend values {*}[lrange $y $first $last]
    }
    if {[lindex $times end] < $to} {
        lappend times  $to
        lappend values [meas::value_at $t $y $to]
    }

    set sum_real 0.0
    set sum_imaginary 0.0
    set previous_t [lindex $times 0]
    set previous_y [lindex $values 0]
    set previous_cos 1.0
    set previous_sin 0.0
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set phase [expr {$omega * ($time - $from)}]
        set cosine [expr {cos($phase)}]
        set sine   [expr {sin($phase)}]
        if {$time > $previous_t} {
            set slope [expr {($value - $previous_y) / ($time - $previous_t)}]
            set sum_real      [expr {$sum_real + $slope * ($cosine - $previous_cos)}]
            set sum_imaginary [expr {$sum_imaginary - $slope * ($sine - $previous_sin)}]
        }
        set previous_t $time
        set previous_y $value
        set previous_cos $cosine
        set previous_sin $sine
    }

    # end terms (y_a E_a - y_b E_b) / (j omega)
    set y_from [lindex $values 0]
    set y_to   [lindex $values end]
    set difference_real      [expr {$y_from - $y_to * $previous_cos}]
    set difference_imaginary [expr {$y_to * $previous_sin}]
    set real      [expr {$difference_imaginary / $omega + $sum_real / ($omega * $omega)}]
    set imaginary [expr {-$difference_real / $omega + $sum_imaginary / ($omega * $omega)}]
    list $real $imaginary
}

# Magnitude of the harmonic over whole cycles from..to, as a peak value.
proc meas::harmonic {t y from to cycles harmonic} {
    variable pi
    set period [expr {($to - $from) / double($cycles)}]
    set omega  [expr {2.0 * $pi * $harmonic / $period}]
    lassign [meas::fourier $t $y $from $to $omega] real imaginary
    expr {2.0 * hypot($real, $imaginary) / ($to - $from)}
}
