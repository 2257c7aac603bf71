# ------------------------------------------------------------------------------
# fit.tcl: block fits of the loop model
# ------------------------------------------------------------------------------
#
# Times are in ns throughout. The fits work on signals resampled onto a
# uniform grid, with the input as it was measured at the block's pins.

namespace eval meas {
    variable fit {
        lag_low      0.02
        lag_high     200.0
        lag_points   40
        golden_steps 40
        simplex_size 0.3
        simplex_runs 300
        simplex_tol  1e-9
        simplex_span 1e-5
    }
}

# ------------------------------------------------------------------------------
# Grid and averages
# ------------------------------------------------------------------------------

# Samples of a signal at from, from + step, ... up to to.
proc meas::resample {t y from to step} {
    meas::check_window $t $from $to "resampling"
    set count [expr {int(floor(($to - $from) / $step + 1e-9)) + 1}]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [meas::value_at $t $y [expr {$from + $index * $step}]]
    }
    return $result
}

# Mean over one period centred on each point of the grid, which removes the
# carrier and its harmonics from a detector or error signal.
proc meas::period_means {t y from to step period} {
    set half [expr {0.5 * $period}]
    meas::check_window $t [expr {$from - $half}] [expr {$to + $half}] "period means"
    set count [expr {int(floor(($to - $from) / $step + 1e-9)) + 1}]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set centre [expr {$from + $index * $step}]
        lappend result [expr {[meas::integral $t $y [expr {$centre - $half}] \
            [expr {$centre + $half}]] / $period}]
    }
    return $result
}

# Slope and intercept of y against x by least squares.
proc meas::line_fit {x y} {
    set count [llength $x]
    if {$count < 2 || $count != [llength $y]} {
        error "line fit needs two or more pairs, got $count x and [llength $y] y"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$x] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$y] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach a $x b $y {
        set sxx [expr {$sxx + ($a - $mean_x) * ($a - $mean_x)}]
        set sxy [expr {$sxy + ($a - $mean_x) * ($b - $mean_y)}]
    }
    if {$sxx <= 0.0} {
        error "line fit over a single x value"
    }
    set slope [expr {$sxy / $sxx}]
    list $slope [expr {$mean_y - $slope * $mean_x}]
}

# ------------------------------------------------------------------------------
# Linear least squares
# ------------------------------------------------------------------------------

# Coefficients c that minimise |y - sum c_j column_j|, by the normal equations
# with partial pivoting. Returns {coefficients residual_rms}.
proc meas::least_squares {columns y} {
    set size [llength $columns]
    set count [llength $y]
    foreach column $columns {
        if {[llength $column] != $count} {
            error "least squares with columns of unequal length"
        }
    }

    # normal equations, each column scaled to unit norm
    set scales {}
    foreach column $columns {
        set norm 0.0
        foreach value $column {
            set norm [expr {$norm + $value * $value}]
        }
        lappend scales [expr {$norm > 0.0 ? 1.0 / sqrt($norm) : 1.0}]
    }
    set matrix {}
    set right {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        set ci [lindex $columns $i]
        set si [lindex $scales $i]
        for {set j 0} {$j < $size} {incr j} {
            set cj [lindex $columns $j]
            set sum 0.0
            foreach a $ci b $cj {
                set sum [expr {$sum + $a * $b}]
            }
            lappend row [expr {$sum * $si * [lindex $scales $j]}]
        }
        set sum 0.0
        foreach a $ci b $y {
            set sum [expr {$sum + $a * $b}]
        }
        lappend matrix $row
        lappend right [expr {$sum * $si}]
    }
    set solution [meas::solve $matrix $right]
    set coefficients [lmap value $solution scale $scales {expr {$value * $scale}}]

    set sum 0.0
    for {set k 0} {$k < $count} {incr k} {
        set model 0.0
        foreach column $columns coefficient $coefficients {
            set model [expr {$model + $coefficient * [lindex $column $k]}]
        }
        set difference [expr {[lindex $y $k] - $model}]
        set sum [expr {$sum + $difference * $difference}]
    }
    list $coefficients [expr {sqrt($sum / $count)}]
}

# Gaussian elimination with partial pivoting.
proc meas::solve {matrix right} {
    set size [llength $right]
    for {set i 0} {$i < $size} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $right $i]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            error "least squares is singular: the columns are not independent"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
        }
        set head [lindex $matrix $column]
        set diagonal [lindex $head $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set current [lindex $matrix $row]
            set factor [expr {[lindex $current $column] / $diagonal}]
            lset matrix $row [lmap a $current b $head {expr {$a - $factor * $b}}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set current [lindex $matrix $row]
        set sum [lindex $current $size]
        for {set j [expr {$row + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $current $j] * [lindex $solution $j]}]
        }
        lset solution $row [expr {$sum / [lindex $current $row]}]
    }
    return $solution
}

# ------------------------------------------------------------------------------
# Responses of the model's blocks
# ------------------------------------------------------------------------------

# First-order lag of a uniformly sampled input, trapezoidal, starting settled.
proc meas::lag {u step tau} {
    set r [expr {0.5 * $step / $tau}]
    set x [lindex $u 0]
    set previous $x
    set result {}
    foreach value $u {
        set x [expr {($x * (1.0 - $r) + $r * ($previous + $value)) / (1.0 + $r)}]
        lappend result $x
        set previous $value
    }
    return $result
}

# Pole pair tau^2 y'' + 2 zeta tau y' + y = u, trapezoidal, starting settled.
proc meas::pole_pair {u step tau zeta} {
    set h [expr {0.5 * $step / $tau}]

    # state y and w = tau y', (I - h A) x_next = (I + h A) x + h B (u + u_next)
    # with A = {{0 1} {-1 -2 zeta}} and B = {0 1}
    set a11 1.0
    set a12 [expr {-$h}]
    set a21 $h
    set a22 [expr {1.0 + 2.0 * $zeta * $h}]
    set determinant [expr {$a11 * $a22 - $a12 * $a21}]
    set i11 [expr {$a22 / $determinant}]
    set i12 [expr {-$a12 / $determinant}]
    set i21 [expr {-$a21 / $determinant}]
    set i22 [expr {$a11 / $determinant}]

    set y [lindex $u 0]
    set w 0.0
    set previous $y
    set result {}
    foreach value $u {
        set b1 [expr {$y + $h * $w}]
        set b2 [expr {-$h * $y + (1.0 - 2.0 * $zeta * $h) * $w + $h * ($previous + $value)}]
        set y [expr {$i11 * $b1 + $i12 * $b2}]
        set w [expr {$i21 * $b1 + $i22 * $b2}]
        lappend result $y
        set previous $value
    }
    return $result
}

# Running trapezoid integral of a uniformly sampled signal, from zero.
proc meas::running_integral {u step} {
    set sum 0.0
    set previous [lindex $u 0]
    set result [list $sum]
    foreach value [lrange $u 1 end] {
        set sum [expr {$sum + 0.5 * $step * ($previous + $value)}]
        lappend result $sum
        set previous $value
    }
    return $result
}

# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

# Minimum of a scalar function over a log-spaced grid, refined by golden
# section between the neighbours of the best grid point.
proc meas::log_search {function low high points steps} {
    set best_x ""
    set best_f ""
    set xs {}
    for {set index 0} {$index < $points} {incr index} {
        set x [expr {$low * pow($high / $low, $index / double($points - 1))}]
        lappend xs $x
        set f [{*}$function $x]
        if {$best_f eq "" || $f < $best_f} {
            set best_f $f
            set best_x $index
        }
    }
    set a [lindex $xs [expr {max(0, $best_x - 1)}]]
    set b [lindex $xs [expr {min($points - 1, $best_x + 1)}]]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [{*}$function $c]
    set fd [{*}$function $d]
    for {set step 0} {$step < $steps} {incr step} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [{*}$function $c]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [{*}$function $d]
        }
    }
    expr {0.5 * ($a + $b)}
}

# Nelder-Mead minimum of a function of a point (list), from a start point and
# one step per coordinate. It stops when the values or the points draw
# together, or after a set number of moves.
proc meas::simplex {function start steps} {
    variable fit
    set size [llength $start]
    set points [list $start]
    for {set i 0} {$i < $size} {incr i} {
        set point $start
        lset point $i [expr {[lindex $start $i] + [lindex $steps $i]}]
        lappend points $point
    }
    set values [lmap point $points {{*}$function $point}]

    for {set run 0} {$run < [dict get $fit simplex_runs]} {incr run} {
        set order [lsort -indices -real $values]
        set points [lmap index $order {lindex $points $index}]
        set values [lmap index $order {lindex $values $index}]
        set best [lindex $values 0]
        set worst [lindex $values end]
        if {abs($worst - $best) <= [dict get $fit simplex_tol] * (abs($best) + 1e-30)} {
            break
        }
        set span 0.0
        for {set i 0} {$i < $size} {incr i} {
            set coordinates [lmap point $points {lindex $point $i}]
            set span [expr {max($span, [tcl::mathfunc::max {*}$coordinates]
                                       - [tcl::mathfunc::min {*}$coordinates])}]
        }
        if {$span < [dict get $fit simplex_span]} {
            break
        }

        # centroid of all but the worst
        set centroid [lrepeat $size 0.0]
        foreach point [lrange $points 0 end-1] {
            set centroid [lmap c $centroid p $point {expr {$c + $p / double($size)}}]
        }
        set far [lindex $points end]
        set reflected [lmap c $centroid p $far {expr {2.0 * $c - $p}}]
        set fr [{*}$function $reflected]
        if {$fr < $best} {
            set expanded [lmap c $centroid p $far {expr {3.0 * $c - 2.0 * $p}}]
            set fe [{*}$function $expanded]
            if {$fe < $fr} {
                lset points end $expanded
                lset values end $fe
            } else {
                lset points end $reflected
                lset values end $fr
            }
        } elseif {$fr < [lindex $values end-1]} {
            lset points end $reflected
            lset values end $fr
        } else {
            set contracted [lmap c $centroid p $far {expr {0.5 * ($c + $p)}}]
            set fc [{*}$function $contracted]
            if {$fc < $worst} {
                lset points end $contracted
                lset values end $fc
            } else {
                set first [lindex $points 0]
                for {set i 1} {$i <= $size} {incr i} {
                    set shrunk [lmap a $first p [lindex $points $i] {expr {0.5 * ($a + $p)}}]
                    lset points $i $shrunk
                    lset values $i [{*}$function $shrunk]
                }
            }
        }
    }
    set index [lsearch -exact -real $values [tcl::mathfunc::min {*}$values]]
    lindex $points $index
}

# ------------------------------------------------------------------------------
# Block fits
# ------------------------------------------------------------------------------

# Output y against input u as y = offset + gain * lag(u, tau) on a uniform grid.
# Returns a dict of tau, gain, offset and rms.
proc meas::fit_lag {u y step} {
    variable fit
    if {[llength $u] != [llength $y] || [llength $u] < 10} {
        error "lag fit needs equal input and output of ten or more points"
    }
    set ones [lrepeat [llength $u] 1.0]
    set cost [list apply {{u y ones step tau} {
        lindex [meas::least_squares [list $ones [meas::lag $u $step $tau]] $y] 1
    }} $u $y $ones $step]
    set tau [meas::log_search $cost [dict get $fit lag_low] [dict get $fit lag_high] \
        [dict get $fit lag_points] [dict get $fit golden_steps]]
    lassign [meas::least_squares [list $ones [meas::lag $u $step $tau]] $y] \
        coefficients rms
    lassign $coefficients offset gain
    dict create tau $tau gain $gain offset $offset rms $rms
}

# Integrator output y against its input u (both on a uniform grid, time in ns)
# as y = y0 + pole_pair(-w integral(u) - g u). Returns a dict of rate (w, per
# ns), proportional (g), tau, damping, offset (y0) and rms.
#
# No drift term is fitted. It cannot be told apart from the rate over a short
# record before the step, and the input offset moves the output by far less
# than the step does.
proc meas::fit_integrator {u y step} {
    variable fit
    if {[llength $u] != [llength $y] || [llength $u] < 10} {
        error "integrator fit needs equal input and output of ten or more points"
    }
    set ones [lrepeat [llength $u] 1.0]
    set negative [lmap value $u {expr {-$value}}]
    set integral [meas::running_integral $negative $step]
    set fixed [list $ones $integral $negative $step]

    # pole pair by simplex on log tau and damping, the rest by least squares
    set cost [list apply {{fixed y point} {
        lassign $fixed ones integral negative step
        lassign $point log_tau zeta
        if {$zeta <= 0.01 || $zeta > 5.0 || $log_tau < -6.0 || $log_tau > 4.0} {
            return 1e30
        }
        set tau [expr {exp($log_tau)}]
        set columns [list $ones [meas::pole_pair $integral $step $tau $zeta] \
            [meas::pole_pair $negative $step $tau $zeta]]
        lindex [meas::least_squares $columns $y] 1
    }} $fixed $y]

    # start from the best of a coarse grid, which keeps the simplex off a
    # local minimum of the ringing
    set start ""
    set best ""
    foreach tau {0.3 1.0 3.0} {
        foreach zeta {0.15 0.4 1.0} {
            set point [list [expr {log($tau)}] $zeta]
            set value [{*}$cost $point]
            if {$best eq "" || $value < $best} {
                set best $value
                set start $point
            }
        }
    }
    set size [dict get $fit simplex_size]
    lassign [meas::simplex $cost $start [list $size [expr {0.5 * $size}]]] log_tau zeta
    set tau [expr {exp($log_tau)}]
    set columns [list $ones [meas::pole_pair $integral $step $tau $zeta] \
        [meas::pole_pair $negative $step $tau $zeta]]
    lassign [meas::least_squares $columns $y] coefficients rms
    lassign $coefficients offset rate proportional
    dict create rate $rate proportional $proportional tau $tau damping $zeta \
        offset $offset rms $rms
}

# Output y against several inputs through two first-order modes shared by all
# inputs, y = offset + sum over inputs and modes of gain * lag(u - u0, tau),
# with the decay of each mode from its state at the first point. Returns a
# dict of tau_fast, tau_slow, gains (one {fast slow} pair per input, in order)
# and rms.
proc meas::fit_modes {inputs y step} {
    variable fit
    set count [llength $y]
    foreach u $inputs {
        if {[llength $u] != $count} {
            error "mode fit needs inputs as long as the output"
        }
    }
    if {$count < 10} {
        error "mode fit needs ten or more points"
    }
    set shifted [lmap u $inputs {
        set first [lindex $u 0]
        lmap value $u {expr {$value - $first}}
    }]
    set ones [lrepeat $count 1.0]

    set columns_of [list apply {{shifted ones step count log_fast log_slow} {
        set fast [expr {exp($log_fast)}]
        set slow [expr {exp($log_slow)}]
        set columns {}
        foreach u $shifted {
            lappend columns [meas::lag $u $step $fast] [meas::lag $u $step $slow]
        }
        foreach tau [list $fast $slow] {
            set decay {}
            for {set k 0} {$k < $count} {incr k} {
                lappend decay [expr {exp(-$k * $step / $tau)}]
            }
            lappend columns $decay
        }
        lappend columns $ones
    }} $shifted $ones $step $count]
    set cost [list apply {{columns_of y point} {
        lassign $point log_fast log_slow
        if {$log_slow - $log_fast < 0.05 || $log_fast < -5.0 || $log_slow > 6.0} {
            return 1e30
        }
        lindex [meas::least_squares [{*}$columns_of $log_fast $log_slow] $y] 1
    }} $columns_of $y]

    set start ""
    set best ""
    foreach fast {0.5 1.0 2.0 4.0 8.0} {
        foreach slow {5.0 10.0 20.0 40.0} {
            if {$slow <= 1.2 * $fast} {
                continue
            }
            set point [list [expr {log($fast)}] [expr {log($slow)}]]
            set value [{*}$cost $point]
            if {$best eq "" || $value < $best} {
                set best $value
                set start $point
            }
        }
    }
    set size [dict get $fit simplex_size]
    lassign [meas::simplex $cost $start [list $size $size]] log_fast log_slow
    lassign [meas::least_squares [{*}$columns_of $log_fast $log_slow] $y] coefficients rms
    set gains {}
    foreach u $inputs {
        lappend gains [lrange $coefficients 0 1]
        set coefficients [lrange $coefficients 2 end]
    }
    dict create tau_fast [expr {exp($log_fast)}] tau_slow [expr {exp($log_slow)}] \
        gains $gains rms $rms
}
