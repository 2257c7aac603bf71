# ------------------------------------------------------------------------------
# figures.tcl: vco, tuning, band and pushing figures
# ------------------------------------------------------------------------------

namespace eval meas {
    variable setpoint 0.6

    # times in ns
    variable vco {
        frequency_window {300.0 390.0}
        amplitude_window {380.0 395.0}
        tail_windows     {{590.0 600.0} {640.0 650.0} {690.0 700.0}}
        step_time        400.0
        step_size        0.10
        step_share       0.5
        extrapolation    1e-6
        settle_band      0.02
        startup_band     0.05
        startup_end      395.0
        still_window     {345.0 395.0}
        still_band       0.01
    }

    variable tuning {
        hold_band     0.002
        hold_minimum  30.0
        window_start  20.0
        window_end    5.0
        smoothing     16
        fall_slack    0.2
        band_low      2400.0
        band_high     2483.5
    }

    variable pushing {
        before_share  0.2
        after_share   0.1
        window        40.0
        guard         5.0
        step_minimum  0.001
    }
}

# ------------------------------------------------------------------------------
# Common
# ------------------------------------------------------------------------------

proc meas::nanoseconds {seconds} {
    lmap value $seconds {expr {$value * 1e9}}
}

proc meas::difference {plus minus} {
    lmap a $plus b $minus {expr {$a - $b}}
}

proc meas::decibels {ratio} {
    if {$ratio eq "nan" || $ratio <= 0.0} {
        return nan
    }
    expr {20.0 * log10($ratio)}
}

proc meas::format_figure {value} {
    if {$value eq "nan"} {
        return nan
    }
    format %.7g $value
}

# Value name of a tuning voltage, such as 1p6 for 1.6 V.
proc meas::voltage_label {volts} {
    set text [string trimright [format %.2f $volts] 0]
    set text [string trimright $text .]
    string map {. p - m} $text
}

# ------------------------------------------------------------------------------
# VCO bench
# ------------------------------------------------------------------------------

# Vectors: time, v(tp), v(tn), v(en), i(vdd). Returns a dict of figures,
# with nan where a figure has no value.
proc meas::vco_figures {vectors} {
    variable vco
    variable setpoint

    set t  [meas::nanoseconds [dict get $vectors time]]
    set vd [meas::difference [dict get $vectors v(tp)] [dict get $vectors v(tn)]]
    set figures [dict create]

    # frequency and third harmonic
    lassign [dict get $vco frequency_window] from to
    meas::check_window $t $from $to "frequency"
    set crossings [meas::crossings_in [meas::rising_crossings $t $vd] $from $to]
    if {[llength $crossings] >= 2} {
        set first  [lindex $crossings 0]
        set last   [lindex $crossings end]
        set cycles [expr {[llength $crossings] - 1}]
        dict set figures freq_ghz [expr {$cycles / ($last - $first)}]
        set fundamental [meas::harmonic $t $vd $first $last $cycles 1]
        set third       [meas::harmonic $t $vd $first $last $cycles 3]
        if {$fundamental > 0.0 && $third > 0.0} {
            dict set figures hd3_dbc [meas::decibels [expr {$third / $fundamental}]]
        } else {
            dict set figures hd3_dbc nan
        }
    } else {
        dict set figures freq_ghz nan
        dict set figures hd3_dbc  nan
    }

    # supply current, positive into the macro
    set supply [lmap value [dict get $vectors i(vdd)] {expr {-$value}}]
    dict set figures idd_ma [expr {1e3 * [meas::mean $t $supply $from $to "supply current"]}]

    # amplitude before and after the reference step
    set envelope [meas::envelope $t $vd]
    lassign [dict get $vco amplitude_window] from to
    set a0 [meas::envelope_mean $envelope $from $to "amplitude"]
    set a_end [meas::tail_value $envelope [dict get $vco tail_windows]]
    dict set figures amp_dev_db [meas::decibels [expr {$a0 / $setpoint}]]
    dict set figures a0_v    $a0
    dict set figures a_end_v $a_end

    set step [meas::step_response $envelope $a0 $a_end]
    dict set figures settle_ns     [dict get $step settle_ns]
    dict set figures overshoot_pct [dict get $step overshoot_pct]

    set enable [meas::enable_time $t [dict get $vectors v(en)]]
    dict set figures startup_ns [meas::startup $envelope $enable \
        [expr {$a_end / (1.0 + [dict get $vco step_size])}]]
    return $figures
}

# Final envelope from a first-order tail through the means of three equally
# spaced windows. A settled, ringing or diverging tail gives the last mean.
proc meas::tail_value {envelope windows} {
    variable vco
    set means {}
    foreach window $windows {
        lassign $window from to
        lappend means [meas::envelope_mean $envelope $from $to "final amplitude"]
    }
    lassign $means y1 y2 y3
    set denominator [expr {$y1 + $y3 - 2.0 * $y2}]
    set scale [expr {max(abs($y1), abs($y2), abs($y3))}]
    if {abs($denominator) < [dict get $vco extrapolation] * $scale || $y2 == $y1} {
        return $y3
    }
    set ratio [expr {($y3 - $y2) / ($y2 - $y1)}]
    if {$ratio < 0.0 || $ratio >= 1.0} {
        return $y3
    }
    expr {($y1 * $y3 - $y2 * $y2) / $denominator}
}

# band entry between a point outside the band and the next
proc meas::band_entry {times values index target band} {
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set a_out [lindex $values $index]
    set a_in  [lindex $values $index+1]
    set level [expr {$a_out > $target ? $target + $band : $target - $band}]
    expr {$t0 + ($level - $a_out) * ($t1 - $t0) / ($a_in - $a_out)}
}

# settling time and overshoot after the reference step
proc meas::step_response {envelope a0 a_end} {
    variable vco
    set none [dict create settle_ns nan overshoot_pct nan]
    set step_time [dict get $vco step_time]
    set step [expr {$a_end - $a0}]
    if {$step < [dict get $vco step_share] * [dict get $vco step_size] * $a0} {
        return $none
    }

    lassign [meas::envelope_after $envelope $step_time] times values
    set band [expr {[dict get $vco settle_band] * abs($step)}]
    set peak [tcl::mathfunc::max {*}$values]
    set overshoot [expr {100.0 * max(0.0, $peak - $a_end) / $step}]

    # Only a settling instant before the end of the middle tail window counts.
    # A later one would rest on the extrapolated end value alone.
    set confirm [lindex [dict get $vco tail_windows] end-1 end]
    set unsettled [dict create settle_ns nan overshoot_pct $overshoot]
    set last_out -1
    set index 0
    foreach value $values {
        if {abs($value - $a_end) > $band} {
            set last_out $index
        }
        incr index
    }
    if {$last_out == [llength $times] - 1} {
        return $unsettled
    }
    if {$last_out < 0} {
        return [dict create settle_ns 0.0 overshoot_pct $overshoot]
    }

    set crossing [band_entry $times $values $last_out $a_end $band]
    if {$crossing > $confirm} {
        return $unsettled
    }
    dict create settle_ns [expr {$crossing - $step_time}] overshoot_pct $overshoot
}

# First time the enable rises through half its final value, or nan.
proc meas::enable_time {t enable} {
    set half [expr {0.5 * [lindex $enable end]}]
    if {$half <= 0.0} {
        return nan
    }
    set previous_t [lindex $t 0]
    set previous_v [lindex $enable 0]
    foreach time $t value $enable {
        if {$previous_v < $half && $value >= $half} {
            return [expr {$previous_t
                + ($half - $previous_v) * ($time - $previous_t) / ($value - $previous_v)}]
        }
        set previous_t $time
        set previous_v $value
    }
    return nan
}

# Enable to the last exit from the 5% band around the final amplitude.
proc meas::startup {envelope enable a_final} {
    variable vco
    if {$enable eq "nan" || $a_final <= 0.0} {
        return nan
    }

    # still moving at the end of the start-up window
    lassign [dict get $vco still_window] from to
    meas::check_window [list [dict get $envelope start] [dict get $envelope end]] \
        $from $to "start-up"
    lassign [meas::extremes [dict get $envelope t] [dict get $envelope a] $from $to] \
        low high
    if {$high - $low > [dict get $vco still_band] * $a_final} {
        return nan
    }

    set band [expr {[dict get $vco startup_band] * $a_final}]
    lassign [meas::envelope_before $envelope [dict get $vco startup_end]] times values
    if {abs([lindex $values end] - $a_final) > $band} {
        return nan
    }
    set last_out -1
    set index 0
    foreach value $values {
        if {abs($value - $a_final) > $band} {
            set last_out $index
        }
        incr index
    }
    if {$last_out < 0} {
        return nan
    }

    set crossing [band_entry $times $values $last_out $a_final $band]
    if {$crossing < $enable} {
        return nan
    }
    expr {$crossing - $enable}
}

# ------------------------------------------------------------------------------
# Tuning bench
# ------------------------------------------------------------------------------

# Vectors: time, v(tp), v(tn), v(vtune), v(b0), v(b1). The bank bits are high
# above vdd/2. Returns a dict with holds (list of dicts code, vtune, label,
# from, to, freq_mhz, db), codes (code to a dict of margin_mhz, fmin_mhz,
# fmax_mhz, vmin, vmax) and cover_mhz.
proc meas::tuning_figures {vectors vdd} {
    variable tuning
    variable setpoint

    set t     [meas::nanoseconds [dict get $vectors time]]
    set vd    [meas::difference [dict get $vectors v(tp)] [dict get $vectors v(tn)]]
    set vtune [dict get $vectors v(vtune)]
    set codes [meas::bank_codes $t [dict get $vectors v(b0)] [dict get $vectors v(b1)] $vdd]
    set holds [meas::tuning_holds $t $vtune $codes]
    if {[llength $holds] < 2} {
        error "found [llength $holds] tuning holds, expected one at each end for every code"
    }

    set envelope  [meas::envelope $t $vd]
    set crossings [meas::rising_crossings $t $vd]

    # settled amplitude and frequency at the end of each hold
    set keyed [dict create]
    foreach hold $holds {
        set to   [expr {[dict get $hold to] - [dict get $tuning window_end]}]
        set from [expr {[dict get $hold to] - [dict get $tuning window_start]}]
        set a0 [meas::envelope_mean $envelope $from $to "hold amplitude"]
        set volts [meas::mean $t $vtune $from $to "hold tuning voltage"]
        set frequency [meas::frequency $crossings $from $to]
        if {$frequency ne "nan"} {
            set frequency [expr {1e3 * $frequency}]
        }
        dict set hold vtune    $volts
        dict set hold label    [meas::voltage_label $volts]
        dict set hold freq_mhz $frequency
        dict set hold db       [meas::decibels [expr {$a0 / $setpoint}]]
        dict set keyed "[dict get $hold code] [dict get $hold label]" $hold
    }
    set ordered [lsort -real -index 0 [lmap hold [dict values $keyed] {
        list [dict get $hold to] $hold
    }]]
    set results [lmap entry $ordered {lindex $entry 1}]

    # both tuning ends for every code
    foreach code {0 1 2 3} {
        set labels {}
        foreach hold $results {
            if {[dict get $hold code] == $code} {
                lappend labels [dict get $hold label]
            }
        }
        if {[llength [lsort -unique $labels]] < 2} {
            error "bank code $code has holds at [llength $labels] tuning voltages,\
                   expected one at each end"
        }
    }

    # coverage of each code from its ramp
    set ramps [dict create]
    foreach hold [lrange $holds 0 end-1] next [lrange $holds 1 end] {
        if {[dict get $hold code] != [dict get $next code]} {
            continue
        }
        set code [dict get $hold code]
        set from [dict get $hold to]
        set to   [dict get $next from]
        set longest 0.0
        if {[dict exists $ramps $code]} {
            lassign [dict get $ramps $code] known_from known_to
            set longest [expr {$known_to - $known_from}]
        }
        if {$to - $from > $longest} {
            dict set ramps $code [list $from $to]
        }
    }
    set coverage [dict create]
    set best nan
    foreach code [lsort -integer [dict keys $ramps]] {
        lassign [dict get $ramps $code] from to
        lassign [meas::ramp_cycles $t $vtune $crossings $from $to] volts frequencies
        set range [meas::falling_range $volts $frequencies]
        dict set coverage $code $range
        set margin [dict get $range margin_mhz]
        if {$margin ne "nan" && ($best eq "nan" || $margin > $best)} {
            set best $margin
        }
    }

    dict create holds $results codes $coverage cover_mhz $best
}

# Bank code at each sample.
proc meas::bank_codes {t b0 b1 vdd} {
    set threshold [expr {0.5 * $vdd}]
    lmap low $b0 high $b1 {
        expr {($high > $threshold ? 2 : 0) + ($low > $threshold ? 1 : 0)}
    }
}

# Stretches where the tuning voltage stays within the hold band for at least
# the hold minimum, split where the bank code changes. Returns a list of dicts
# from, to, code in time order.
proc meas::tuning_holds {t vtune codes} {
    variable tuning
    set band    [dict get $tuning hold_band]
    set minimum [dict get $tuning hold_minimum]

    # constant tuning voltage
    set stretches {}
    set start 0
    set low  [lindex $vtune 0]
    set high $low
    set index 0
    foreach value $vtune {
        if {$value < $low} {
            set low $value
        } elseif {$value > $high} {
            set high $value
        }
        if {$high - $low > $band} {
            lappend stretches [list $start [expr {$index - 1}]]
            set start $index
            set low   $value
            set high  $value
        }
        incr index
    }
    lappend stretches [list $start [expr {$index - 1}]]

    # split at code changes
    set holds {}
    foreach stretch $stretches {
        lassign $stretch first last
        if {[lindex $t $last] - [lindex $t $first] < $minimum} {
            continue
        }
        set piece_start $first
        set code [lindex $codes $first]
        for {set index $first} {$index <= $last} {incr index} {
            set next [lindex $codes $index]
            if {$next != $code || $index == $last} {
                set piece_end [expr {$next != $code ? $index : $last}]
                set from [lindex $t $piece_start]
                set to   [lindex $t $piece_end]
                if {$to - $from >= $minimum} {
                    lappend holds [dict create from $from to $to code $code]
                }
                set piece_start $index
                set code $next
            }
        }
    }
    return $holds
}

# Frequency of each whole cycle inside from..to (MHz) and the tuning voltage
# at its middle.
proc meas::ramp_cycles {t vtune crossings from to} {
    set inside [meas::crossings_in $crossings $from $to]
    set volts {}
    set frequencies {}
    foreach start [lrange $inside 0 end-1] stop [lrange $inside 1 end] {
        lappend frequencies [expr {1e3 / ($stop - $start)}]
        lappend volts [meas::value_at $t $vtune [expr {0.5 * ($start + $stop)}]]
    }
    list $volts $frequencies
}

# Longest tuning range over which the smoothed frequency falls as the tuning
# voltage rises, and its margin to the band. Returns a dict of margin_mhz,
# fmin_mhz, fmax_mhz, vmin and vmax (nan where there are too few cycles).
proc meas::falling_range {volts frequencies} {
    variable tuning
    set length [dict get $tuning smoothing]
    set slack  [dict get $tuning fall_slack]
    if {[llength $frequencies] <= $length} {
        return [dict create margin_mhz nan fmin_mhz nan fmax_mhz nan vmin nan vmax nan]
    }

    # running mean over cycles, in time order
    set points {}
    set sum_f 0.0
    set sum_v 0.0
    for {set index 0} {$index < [llength $frequencies]} {incr index} {
        set sum_f [expr {$sum_f + [lindex $frequencies $index]}]
        set sum_v [expr {$sum_v + [lindex $volts $index]}]
        if {$index >= $length} {
            set sum_f [expr {$sum_f - [lindex $frequencies $index-$length]}]
            set sum_v [expr {$sum_v - [lindex $volts $index-$length]}]
        }
        if {$index >= $length - 1} {
            lappend points [list [expr {$sum_v / $length}] [expr {$sum_f / $length}]]
        }
    }
    set points [lsort -real -index 0 $points]
    set v [lmap point $points {lindex $point 0}]
    set f [lmap point $points {lindex $point 1}]

    # Each point may exceed the lowest one before it by the slack at most.
    # The end of a run never moves back as its start moves on.
    set best_span -1.0
    set best_from 0
    set best_to   0
    set end 0
    set count [llength $v]
    for {set from 0} {$from < $count} {incr from} {
        if {$end < $from} {
            set end $from
        }
        set lowest [tcl::mathfunc::min {*}[lrange $f $from $end]]
        while {$end + 1 < $count && [lindex $f $end+1] <= $lowest + $slack} {
            incr end
            set lowest [expr {min($lowest, [lindex $f $end])}]
        }
        set span [expr {[lindex $v $end] - [lindex $v $from]}]
        if {$span > $best_span} {
            set best_span $span
            set best_from $from
            set best_to   $end
        }
        if {$end == $count - 1} {
            break
        }
    }

    set range [lrange $f $best_from $best_to]
    set f_min [tcl::mathfunc::min {*}$range]
    set f_max [tcl::mathfunc::max {*}$range]
    set margin [expr {min([dict get $tuning band_low] - $f_min,
                          $f_max - [dict get $tuning band_high])}]
    dict create margin_mhz $margin fmin_mhz $f_min fmax_mhz $f_max \
        vmin [lindex $v $best_from] vmax [lindex $v $best_to]
}

# ------------------------------------------------------------------------------
# Band bench
# ------------------------------------------------------------------------------

# Vectors as for the tuning bench. Returns a dict with cases (c0_0p2, c0_1p6,
# c3_0p2 and c3_1p6 to the frequency in GHz at the end of that hold) and
# cover_mhz, the margin of the range from code 3 at 1.6 V to code 0 at 0.2 V.
proc meas::band_figures {vectors vdd} {
    variable tuning

    set t     [meas::nanoseconds [dict get $vectors time]]
    set vd    [meas::difference [dict get $vectors v(tp)] [dict get $vectors v(tn)]]
    set vtune [dict get $vectors v(vtune)]
    set codes [meas::bank_codes $t [dict get $vectors v(b0)] [dict get $vectors v(b1)] $vdd]
    set crossings [meas::rising_crossings $t $vd]

    # frequency at the end of each hold
    set found [dict create]
    foreach hold [meas::tuning_holds $t $vtune $codes] {
        set to    [expr {[dict get $hold to] - [dict get $tuning window_end]}]
        set from  [expr {[dict get $hold to] - [dict get $tuning window_start]}]
        set volts [meas::mean $t $vtune $from $to "hold tuning voltage"]
        set name  "c[dict get $hold code]_[meas::voltage_label $volts]"
        dict set found $name [meas::frequency $crossings $from $to]
    }

    set cases [dict create]
    foreach name {c0_0p2 c0_1p6 c3_0p2 c3_1p6} {
        if {![dict exists $found $name]} {
            error "the record has no $name hold ([dict size $found] holds found)"
        }
        dict set cases $name [dict get $found $name]
    }

    # range ends
    set highest [dict get $cases c0_0p2]
    set lowest  [dict get $cases c3_1p6]
    set cover nan
    if {$highest ne "nan" && $lowest ne "nan"} {
        set cover [expr {min([dict get $tuning band_low] - 1e3 * $lowest,
                             1e3 * $highest - [dict get $tuning band_high])}]
    }
    dict create cases $cases cover_mhz $cover
}

# ------------------------------------------------------------------------------
# Pushing bench
# ------------------------------------------------------------------------------

# Vectors: time, v(tp), v(tn), v(vdd). Returns a dict with mhz_per_v and the
# step time and supply and frequency on each side.
proc meas::pushing_figures {vectors} {
    variable pushing
    set t   [meas::nanoseconds [dict get $vectors time]]
    set vd  [meas::difference [dict get $vectors v(tp)] [dict get $vectors v(tn)]]
    set vdd [dict get $vectors v(vdd)]
    set start [lindex $t 0]
    set end   [lindex $t end]
    set span  [expr {$end - $start}]

    # supply step
    set before [meas::mean $t $vdd $start \
        [expr {$start + [dict get $pushing before_share] * $span}] "supply before"]
    set after [meas::mean $t $vdd \
        [expr {$end - [dict get $pushing after_share] * $span}] $end "supply after"]
    if {abs($after - $before) < [dict get $pushing step_minimum]} {
        error "no supply step found in v(vdd)"
    }
    set middle [expr {0.5 * ($before + $after)}]
    set step_time ""
    set previous_t [lindex $t 0]
    set previous_v [lindex $vdd 0]
    foreach time $t value $vdd {
        if {($previous_v - $middle) * ($value - $middle) <= 0.0 && $value != $previous_v} {
            set step_time [expr {$previous_t
                + ($middle - $previous_v) * ($time - $previous_t) / ($value - $previous_v)}]
            break
        }
        set previous_t $time
        set previous_v $value
    }
    if {$step_time eq ""} {
        error "v(vdd) never crosses its step midpoint"
    }

    # frequency on each side
    set crossings [meas::rising_crossings $t $vd]
    set window [dict get $pushing window]
    set to_before [expr {$step_time - [dict get $pushing guard]}]
    set from_before [expr {$to_before - $window}]
    set from_after [expr {$end - $window}]
    meas::check_window $t $from_before $to_before "frequency before the step"
    meas::check_window $t $from_after $end "frequency after the step"
    set f_before [meas::frequency $crossings $from_before $to_before]
    set f_after  [meas::frequency $crossings $from_after $end]
    set v_before [meas::mean $t $vdd $from_before $to_before]
    set v_after  [meas::mean $t $vdd $from_after $end]

    set result [dict create step_ns $step_time vdd_before_v $v_before vdd_after_v $v_after]
    if {$f_before eq "nan" || $f_after eq "nan"} {
        dict set result mhz_per_v nan
        dict set result f_before_mhz nan
        dict set result f_after_mhz nan
        return $result
    }
    dict set result f_before_mhz [expr {1e3 * $f_before}]
    dict set result f_after_mhz  [expr {1e3 * $f_after}]
    dict set result mhz_per_v [expr {1e3 * abs($f_after - $f_before) / abs($v_after - $v_before)}]
    return $result
}
