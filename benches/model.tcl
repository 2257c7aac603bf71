# ------------------------------------------------------------------------------
# model.tcl: block fits, envelope model and transistor run of the loop
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require meas 1.0

namespace eval model {
    variable root $::root

    # grid of the block fits (ns)
    variable grid 0.05

    # Tail ramp (ns, V). It starts high, so the tank starts quickly, and falls
    # through the operating point of every corner.
    variable ramp {
        start  1.05
        end    0.70
        from   45.0
        to     145.0
        window 2.0
    }

    # Tail levels about the ramp's estimate (ns, V). The Gm2 cell's current
    # ramps in for about 50 ns after enable, so the first level holds 75 ns.
    variable levels {
        offsets {-0.015 0.010 0.035}
        times   {75.0 110.0 145.0 170.0 195.0}
        windows {{100.0 110.0} {135.0 145.0} {160.0 170.0} {185.0 195.0}}
        tank    {108.0 125.0}
        startup {0.05 0.2}
        error   -0.004
    }

    # Driven tank (ns, share of the null amplitude). The OTA's output stage
    # joins about 90 ns after enable and rings for another 20 ns, so the
    # steps start at 130 ns. The amplitude steps by 2% only, because the
    # follower charges the hold capacitor faster on larger steps than it does
    # in the loop, where VENV trails A by a few percent at most.
    variable sine {
        levels    {0.99 1.01}
        up        130.0
        reference 190.0
        down      250.0
        stop      290.0
        attack    {125.0 150.0}
        release   {245.0 270.0}
        grid      0.1
        window    {105.0 289.0}
    }

    # Integrator step (ns, V) after the same enable, and the DC sweep through
    # its offset (V).
    variable ota {
        time   220.0
        step   -0.005
        window {218.0 280.0}
        grid   0.1
        sweep  "-0.005 0.005 0.00002"
    }

    # Gm2 step (ns, V), and the span about balance of its DC slope (V).
    variable gm2_bench {
        time   5.0
        step   -0.004
        window {3.0 25.0}
        span   0.005
    }
}

# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

proc model::read_file {path} {
    if {![file isfile $path]} {
        error "$path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc model::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Writes a deck from a template of benches/model, with every placeholder
# replaced, under the template's name or another. Returns the deck's path.
proc model::deck {name mapping {output ""}} {
    variable root
    variable run
    set text [model::read_file [file join $root benches model $name.sp]]
    set common [list @HEADER@ [dict get $run header] @NETLIST@ [dict get $run netlist] \
        @TOP@ [dict get $run top] @ROOT@ $root]
    dict for {cell settings} [dict get $run instances] {
        lappend common @[string toupper $cell]@ $settings
    }
    set text [string map [concat $common $mapping] $text]
    if {[regexp {@[A-Z_]+@} $text left]} {
        error "deck $name has an unfilled placeholder $left"
    }
    if {$output eq ""} {
        set output $name
    }
    set path [file join [dict get $run dir] $output.sp]
    model::write_file $path $text
    return $path
}

# .param lines for a deck
proc model::parameters {values} {
    set lines {}
    dict for {name value} $values {
        lappend lines [format ".param %-10s = %.10g" $name $value]
    }
    join $lines \n
}

# A run fails on ngspice's exit status and on any error line in its log, since
# ngspice can report an error and still exit with 0.
proc model::check_log {log} {
    set text [model::read_file $log]
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR)\b} $line]
                || [string match "*Simulation interrupted*" $line]
                || [string match "*timestep too small*" $line]} {
            error "[file tail $log]: $line"
        }
    }
}

proc model::simulate {deck} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice failed on [file tail $deck], see [file tail $log]: $message"
    }
    model::check_log $log
}

# Starts a run in the background and returns its job. The channel is opened
# for writing only because its output goes to the log.
proc model::start {deck} {
    set log [file rootname $deck].log
    list [open "|ngspice -b [list $deck] >& [list $log]" w] $log $deck
}

# Stops a background run that is no longer wanted.
proc model::stop {job} {
    set channel [lindex $job 0]
    if {[catch {pid $channel} processes]} {
        return
    }
    foreach process $processes {
        catch {exec kill $process}
    }
    catch {close $channel}
}

proc model::finish {job} {
    lassign $job channel log deck
    if {[catch {close $channel} message]} {
        error "ngspice failed on [file tail $deck], see [file tail $log]: $message"
    }
    model::check_log $log
}

# The top cell's own parts for the block benches: its parameters and
# wire-load capacitors go into one include, and each block's instance
# parameters are returned by cell name. The benches name the nets as the top
# cell does, so each net is loaded as in the macro.
proc model::top_cell {path} {
    variable root
    set text [model::read_file [file join $root cells saccade_tank.spice]]
    set lines {}
    set capacitors 0
    set instances [dict create]
    set inside 0
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line {$}] 0]]
        if {[regexp -nocase {^\.subckt\s+saccade_tank\s+(.*)$} $line -> rest]} {
            set inside 1
            foreach token $rest {
                if {[regexp {^([A-Za-z_]\w*)=(.+)$} $token -> name value]} {
                    lappend lines ".param $name = $value"
                }
            }
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {!$inside} {
            continue
        } elseif {[regexp -nocase {^(C\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} $line \
                -> name plus minus value]} {
            set nodes [lmap node [list $plus $minus] {
                expr {[string equal -nocase $node VSS] ? 0 : [string tolower $node]}
            }]
            lappend lines "$name [join $nodes] $value"
            incr capacitors
        } elseif {[regexp -nocase {^X\S+\s} $line]} {
            set settings [lsearch -all -inline -glob [lrange $line 1 end] *=*]
            set cell [lindex [lsearch -all -inline -not -glob [lrange $line 1 end] *=*] end]
            dict set instances [string tolower $cell] [join $settings]
        }
    }
    if {$capacitors == 0} {
        error "no wire-load capacitors found in cells/saccade_tank.spice"
    }
    foreach cell {vco_core integrator gm2_cell bias} {
        if {![dict exists $instances $cell]} {
            error "cells/saccade_tank.spice has no instance of $cell"
        }
    }
    model::write_file $path "* parameters and wire loads of the top cell\n[join $lines \n]\n"
    return $instances
}

# ------------------------------------------------------------------------------
# Signals
# ------------------------------------------------------------------------------

proc model::raw {name vectors} {
    variable run
    set raw [meas::read_raw [file join [dict get $run dir] $name]]
    set picked [meas::pick $raw [linsert $vectors 0 time]]
    dict set picked time [meas::nanoseconds [dict get $picked time]]
    return $picked
}

proc model::window_mean {t y window what} {
    lassign $window from to
    meas::mean $t $y $from $to $what
}

# x at which the straight line through (x1, y1) and (x2, y2) reaches y = value.
proc model::crossing {x1 y1 x2 y2 value} {
    if {$y2 == $y1} {
        error "no crossing between equal values $y1"
    }
    expr {$x1 + ($value - $y1) * ($x2 - $x1) / ($y2 - $y1)}
}

# ------------------------------------------------------------------------------
# Tank and tail
# ------------------------------------------------------------------------------

# VCTRL ramped down through the operating point: the level at which the
# core's own error crosses zero, and the frequency there.
proc model::tail_ramp {} {
    variable ramp
    set from [dict get $ramp from]
    set to   [dict get $ramp to]
    set pwl [format "0 %.4f %gn %.4f %gn %.4f" [dict get $ramp start] $from \
        [dict get $ramp start] $to [dict get $ramp end]]
    model::simulate [model::deck tail [list @STEP_PWL@ "0 0" @VCTRL_PWL@ $pwl \
        @STOP@ ${to}n @RAW@ tail_ramp.raw] tail_ramp]

    set v [model::raw tail_ramp.raw {v(tp) v(tn) v(vctrl) v(errp) v(errn)}]
    set t [dict get $v time]
    set error [meas::difference [dict get $v v(errp)] [dict get $v v(errn)]]
    set width [dict get $ramp window]
    set previous ""
    for {set start [expr {$from + 5.0}]} {$start + $width <= $to} \
            {set start [expr {$start + $width}]} {
        set window [list $start [expr {$start + $width}]]
        set level [model::window_mean $t [dict get $v v(vctrl)] $window "ramp VCTRL"]
        set value [model::window_mean $t $error $window "ramp error"]
        if {$previous ne "" && [lindex $previous 1] > 0.0 && $value <= 0.0} {
            set vctrl [model::crossing [lindex $previous 0] [lindex $previous 1] \
                $level $value 0.0]
            set middle [expr {$start - 0.5 * $width}]
            set vd [meas::difference [dict get $v v(tp)] [dict get $v v(tn)]]
            set frequency [meas::frequency [meas::rising_crossings $t $vd] \
                [expr {$middle - 5.0}] [expr {$middle + 5.0}]]
            if {$frequency eq "nan"} {
                error "the core does not oscillate at the operating VCTRL of the ramp"
            }
            return [dict create vctrl $vctrl frequency_ghz $frequency]
        }
        set previous [list $level $value]
    }
    error "the core's error does not cross zero while VCTRL falls from\
           [dict get $ramp start] to [dict get $ramp end] V"
}

# VCTRL at three levels about the ramp's estimate of the operating point, the
# middle one for the start-up and again with a small step of the Gm2 cell's
# error. The estimate lies low by the delay of tank and detector on the ramp,
# and the reference step moves VCTRL up, so the levels reach further above it.
proc model::tail_levels {vctrl} {
    variable levels
    variable grid
    lassign [lmap offset [dict get $levels offsets] {expr {$vctrl + $offset}}] \
        low middle high
    lassign [dict get $levels times] t_low t_high t_middle t_step stop
    set pwl [format "0 %.4f %gn %.4f %gn %.4f %gn %.4f %gn %.4f %gn %.4f %gn %.4f" \
        $middle $t_low $middle [expr {$t_low + 0.5}] $low $t_high $low \
        [expr {$t_high + 0.5}] $high $t_middle $high [expr {$t_middle + 0.5}] $middle]
    set step [format "0 0 %gn 0 %gn %g" $t_step [expr {$t_step + 0.2}] \
        [dict get $levels error]]
    model::simulate [model::deck tail [list @STEP_PWL@ $step @VCTRL_PWL@ $pwl \
        @STOP@ ${stop}n @RAW@ tail_levels.raw] tail_levels]

    set v [model::raw tail_levels.raw \
        {v(tp) v(tn) i(vct) v(vctrl) v(errp) v(errn) v(gp) v(gn) v(xcore.xdet_venv)}]
    set t [dict get $v time]
    set vd [meas::difference [dict get $v v(tp)] [dict get $v v(tn)]]
    set envelope [meas::envelope $t $vd]
    set error [meas::difference [dict get $v v(errp)] [dict get $v v(errn)]]
    set pins  [meas::difference [dict get $v v(gp)] [dict get $v v(gn)]]

    set current [dict get $v i(vct)]

    set measured {}
    foreach window [dict get $levels windows] name {low high middle stepped} {
        lassign $window from to
        dict set measured $name [dict create \
            amplitude [meas::envelope_mean $envelope $from $to "$name amplitude"] \
            current   [model::window_mean $t $current $window "$name current"] \
            vctrl     [model::window_mean $t [dict get $v v(vctrl)] $window "$name VCTRL"] \
            error     [model::window_mean $t $error $window "$name error"] \
            pins      [model::window_mean $t $pins $window "$name Gm2 input"] \
            venv      [model::window_mean $t [dict get $v v(xcore.xdet_venv)] $window "$name VENV"] \
            errn      [model::window_mean $t [dict get $v v(errn)] $window "$name ERRN"]]
    }
    foreach name {low high middle stepped} {
        foreach key {amplitude current vctrl error pins venv errn} {
            set $name.$key [dict get $measured $name $key]
        }
    }
    if {${low.amplitude} <= 0.0 || ${high.amplitude} <= ${low.amplitude}} {
        error "the tank amplitude does not rise with VCTRL\
               (${low.amplitude} V at ${low.vctrl} V, ${high.amplitude} V at ${high.vctrl} V)"
    }

    # tank from the outer levels, tail as a parabola through all three
    set tank_k [expr {(${high.amplitude} - ${low.amplitude}) / (${high.current} - ${low.current})}]
    set knee   [expr {${low.current} - ${low.amplitude} / $tank_k}]
    set lower  [expr {(${middle.current} - ${low.current}) / (${middle.vctrl} - ${low.vctrl})}]
    set upper  [expr {(${high.current} - ${middle.current}) / (${high.vctrl} - ${middle.vctrl})}]
    set tail_curve [expr {($upper - $lower) / (${high.vctrl} - ${low.vctrl})}]
    set tail_gm    [expr {$lower + $tail_curve * (${middle.vctrl} - ${low.vctrl})}]

    # detector and error network as the oscillating tank drives them
    set det_k    [expr {(${high.venv} - ${low.venv}) / (${high.amplitude} - ${low.amplitude})}]
    set gain     [expr {(${high.error} - ${low.error}) / (${high.amplitude} - ${low.amplitude})}]
    set amp_null [model::crossing ${low.amplitude} ${low.error} ${high.amplitude} ${high.error} 0.0]
    set venv     [expr {${low.venv} + $det_k * ($amp_null - ${low.amplitude})}]

    # Gm2 cell in place, from the error step at the operating point
    set gm2_gain [expr {-(${stepped.current} - ${middle.current}) / (${stepped.pins} - ${middle.pins})}]

    # tank envelope time constant from the step between the levels
    lassign [dict get $levels tank] from to
    set lag [meas::fit_lag [meas::resample $t [dict get $v v(vctrl)] $from $to $grid] \
        [meas::resample [dict get $envelope t] [dict get $envelope a] $from $to $grid] $grid]
    set tank_tau [dict get $lag tau]

    # start-up margin from the growth of the envelope after the kick
    lassign [dict get $levels startup] first last
    set growth_from [model::first_time $envelope [expr {$first * ${middle.amplitude}}]]
    set growth_to   [model::first_time $envelope [expr {$last * ${middle.amplitude}}]]
    set growth [expr {log($last / $first) / ($growth_to - $growth_from)}]
    set margin [expr {1.0 + $growth * $tank_tau}]

    dict create tank_k $tank_k knee $knee tail_gm $tail_gm tail_curve $tail_curve det_k $det_k \
        error_gain $gain amp_null $amp_null venv $venv gm2_gain $gm2_gain \
        tank_tau $tank_tau margin $margin \
        vctrl ${middle.vctrl} current ${middle.current} vcm ${middle.errn} \
        low_amplitude ${low.amplitude} high_amplitude ${high.amplitude}
}

# First time the envelope reaches a level.
proc model::first_time {envelope level} {
    set previous_t ""
    set previous_a ""
    foreach time [dict get $envelope t] value [dict get $envelope a] {
        if {$previous_t ne "" && $previous_a < $level && $value >= $level} {
            return [model::crossing $previous_t $previous_a $time $value $level]
        }
        set previous_t $time
        set previous_a $value
    }
    error "the envelope never reaches $level V during start-up"
}

# ------------------------------------------------------------------------------
# Detector and error network
# ------------------------------------------------------------------------------

# Driven tank stepped across the null, then VREF stepped, with the error pair
# loaded by both input pairs.
proc model::detector {frequency amp_null} {
    variable sine
    variable grid
    lassign [dict get $sine levels] low high
    set up [dict get $sine up]
    set down [dict get $sine down]
    set values [dict create frequency [expr {$frequency * 1e9}] \
        t_up [expr {$up * 1e-9}] t_down [expr {$down * 1e-9}] \
        t_ref [expr {[dict get $sine reference] * 1e-9}] \
        a_low [expr {$low * $amp_null}] a_high [expr {$high * $amp_null}]]
    model::simulate [model::deck detector [list @PARAMETERS@ [model::parameters $values] \
        @STOP@ [dict get $sine stop]n]]

    set v [model::raw detector.raw {v(tp) v(tn) v(errp) v(errn) v(xcore.xdet_venv) v(vrefs)}]
    set t [dict get $v time]
    set vd [meas::difference [dict get $v v(tp)] [dict get $v v(tn)]]
    set envelope [meas::envelope $t $vd]
    set error [meas::difference [dict get $v v(errp)] [dict get $v v(errn)]]
    set period [expr {1.0 / $frequency}]

    # follower and hold capacitor, charging on the step up and discharging on
    # the step down
    foreach edge {attack release} {
        lassign [dict get $sine $edge] from to
        set $edge [meas::fit_lag \
            [meas::resample [dict get $envelope t] [dict get $envelope a] $from $to $grid] \
            [meas::period_means $t [dict get $v v(xcore.xdet_venv)] $from $to $grid $period] \
            $grid]
    }

    # error pair's two modes, from both steps together
    set step [dict get $sine grid]
    lassign [dict get $sine window] from to
    set modes [meas::fit_modes [list \
        [meas::period_means $t [dict get $v v(xcore.xdet_venv)] $from $to $step $period] \
        [meas::resample $t [dict get $v v(vrefs)] $from $to $step]] \
        [meas::period_means $t $error $from $to $step $period] $step]
    lassign [dict get $modes gains] sense reference
    set sense_gain [tcl::mathop::+ {*}$sense]
    set reference_gain [expr {-([tcl::mathop::+ {*}$reference])}]
    if {$sense_gain <= 0.0 || $reference_gain <= 0.0} {
        error "the error pair's gains have the wrong sign\
               (sense $sense_gain, reference $reference_gain)"
    }

    dict create attack [dict get $attack tau] release [dict get $release tau] \
        sine_k [dict get $attack gain] \
        err_fast [dict get $modes tau_fast] err_slow [dict get $modes tau_slow] \
        sine_gain $sense_gain err_share [expr {[lindex $sense 0] / $sense_gain}] \
        ref_gain $reference_gain \
        ref_share [expr {-[lindex $reference 0] / $reference_gain}]
}

# ------------------------------------------------------------------------------
# Integrator
# ------------------------------------------------------------------------------

proc model::integrator {vcm vctrl} {
    variable ota

    # output limits, and the input offset at the operating VCTRL
    set sweep [dict get $ota sweep]
    model::simulate [model::deck integrator_dc [list @PARAMETERS@ \
        [model::parameters [dict create vcm $vcm]] @OFFSET_SWEEP@ $sweep]]
    set rails [meas::vector [meas::read_raw [file join [model::dir] integrator_rails.raw]] v(vctrl)]
    if {[llength $rails] != 2} {
        error "integrator_rails.raw holds [llength $rails] points, expected 2"
    }
    set raw [meas::read_raw [file join [model::dir] integrator_offset.raw]]
    set level [meas::vector $raw v(vctrl)]
    set error [meas::difference [meas::vector $raw v(errp)] [meas::vector $raw v(errn)]]
    set offset ""
    foreach e1 [lrange $error 0 end-1] e2 [lrange $error 1 end] \
            v1 [lrange $level 0 end-1] v2 [lrange $level 1 end] {
        if {($v1 - $vctrl) * ($v2 - $vctrl) <= 0.0 && $v1 != $v2} {
            set offset [model::crossing $e1 $v1 $e2 $v2 $vctrl]
            break
        }
    }
    if {$offset eq ""} {
        error "VCTRL does not pass $vctrl V over the offset sweep ($sweep)"
    }

    # rate and output dynamics from the error step, taken from the offset
    set log [file join [model::dir] integrator_dc.log]
    set values [dict create vcm $vcm t_step [expr {[dict get $ota time] * 1e-9}] \
        e_step [dict get $ota step] \
        r_errp [model::printed $log r_errp] r_errn [model::printed $log r_errn]]
    lassign [dict get $ota window] from to
    model::simulate [model::deck integrator [list @PARAMETERS@ [model::parameters $values] \
        @STOP@ ${to}n]]
    set v [model::raw integrator.raw {v(vctrl) v(errp) v(errn)}]
    set t [dict get $v time]
    set input [lmap value [meas::difference [dict get $v v(errp)] [dict get $v v(errn)]] {
        expr {$value - $offset}
    }]
    set step [dict get $ota grid]
    set fit [meas::fit_integrator [meas::resample $t $input $from $to $step] \
        [meas::resample $t [dict get $v v(vctrl)] $from $to $step] $step]
    dict set fit input_offset $offset
    dict set fit high [lindex $rails 0]
    dict set fit low  [lindex $rails 1]
    return $fit
}

# A figure that a deck echoed to its log as "name = value".
proc model::printed {log name} {
    set text [model::read_file $log]
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]
            || ![string is double -strict $value]} {
        error "[file tail $log] has no value for $name"
    }
    return $value
}

proc model::dir {} {
    variable run
    dict get $run dir
}

# ------------------------------------------------------------------------------
# Gm2 path
# ------------------------------------------------------------------------------

proc model::gm2 {vcm vctrl} {
    variable gm2_bench
    variable grid
    set values [dict create vcm $vcm vctrl $vctrl \
        t_step [expr {[dict get $gm2_bench time] * 1e-9}] e_step [dict get $gm2_bench step]]
    lassign [dict get $gm2_bench window] from to
    model::simulate [model::deck gm2 [list @PARAMETERS@ [model::parameters $values] \
        @STOP@ ${to}n]]

    # transfer, with the current into the cell positive
    set raw [meas::read_raw [file join [model::dir] gm2_dc.raw]]
    set error [meas::difference [meas::vector $raw v(errp)] [meas::vector $raw v(errn)]]
    set current [lmap value [meas::vector $raw i(vprb)] {expr {-$value}}]
    set span [dict get $gm2_bench span]
    set near_x {}
    set near_y {}
    foreach x $error y $current {
        if {abs($x) <= $span} {
            lappend near_x $x
            lappend near_y $y
        }
    }
    lassign [meas::line_fit $near_x $near_y] slope balance
    if {$balance <= 0.0 || $slope >= 0.0} {
        error "the Gm2 cell's transfer has the wrong sign\
               (balance $balance A, slope $slope A/V)"
    }

    # mirror pole
    set v [model::raw gm2_step.raw {v(errp) v(errn) i(vprb)}]
    set t [dict get $v time]
    set lag [meas::fit_lag \
        [meas::resample $t [meas::difference [dict get $v v(errp)] [dict get $v v(errn)]] $from $to $grid] \
        [meas::resample $t [lmap value [dict get $v i(vprb)] {expr {-$value}}] $from $to $grid] $grid]

    dict create balance $balance slope [expr {-$slope}] \
        low [tcl::mathfunc::min {*}$current] high [tcl::mathfunc::max {*}$current] \
        tau [dict get $lag tau]
}

# ------------------------------------------------------------------------------
# Transistor run
# ------------------------------------------------------------------------------

# The vco bench as it stands, through the sign-off netlist, with the error
# pair, VCTRL and VENV saved as well. Returns the deck's path.
proc model::macro_deck {} {
    variable root
    variable run
    set text [model::read_file [file join $root benches vco.sp]]
    set text [string map [list {$ROOT} $root] $text]
    set lines [split $text \n]
    set text [join [linsert $lines 1 ".include [dict get $run header]" \
        ".include [dict get $run netlist]"] \n]
    if {[regsub -line -all {^save (.*)$} $text \
            {save \1 v(vctrl) v(xdut.errp) v(xdut.errn) v(xdut.xcore.xdet_venv)} text] != 1} {
        error "benches/vco.sp does not have exactly one save line"
    }
    if {[regsub -line -all {^write vco\.raw .*$} $text {write vco.raw} text] != 1} {
        error "benches/vco.sp does not have exactly one write vco.raw line"
    }
    set path [file join [dict get $run dir] vco.sp]
    model::write_file $path $text
    return $path
}

# Reference waveform and stop time of the vco bench, which the model repeats.
proc model::stimulus {} {
    variable root
    set text [model::read_file [file join $root benches vco.sp]]
    if {![regexp -line -nocase {^VVR\s+vrefs\s+0\s+(pwl\([^)]*\))} $text -> pwl]} {
        error "benches/vco.sp has no VVR pwl source on vrefs"
    }
    if {![regexp -line -nocase {^\.tran\s+\S+\s+(\S+)} $text -> stop]} {
        error "benches/vco.sp has no .tran line"
    }
    if {![regexp {^pwl\(\s*0\s+([0-9.eE+-]+)\s} $pwl -> level]} {
        error "the VREF pwl of benches/vco.sp does not start at time 0"
    }
    dict create pwl $pwl stop $stop level $level
}

proc model::macro_figures {} {
    set raw [meas::read_raw [file join [model::dir] vco.raw]]
    meas::vco_figures [meas::pick $raw {time v(tp) v(tn) v(en) i(vdd)}]
}

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

# Parameters of the model in SI units from the block fits.
proc model::fit {tail detector integrator gm2 reference} {
    dict create \
        tank_tau    [expr {[dict get $tail tank_tau] * 1e-9}] \
        tank_margin [dict get $tail margin] \
        tank_k      [dict get $tail tank_k] \
        tank_knee   [dict get $tail knee] \
        tail_gm     [dict get $tail tail_gm] \
        tail_curve  [dict get $tail tail_curve] \
        tail_vctrl  [dict get $tail vctrl] \
        tail_i      [expr {[dict get $tail current] - [dict get $gm2 balance]}] \
        det_attack  [expr {[dict get $detector attack] * 1e-9}] \
        det_release [expr {[dict get $detector release] * 1e-9}] \
        det_k       [dict get $tail det_k] \
        det_venv    [dict get $tail venv] \
        amp_null    [dict get $tail amp_null] \
        err_fast    [expr {[dict get $detector err_fast] * 1e-9}] \
        err_slow    [expr {[dict get $detector err_slow] * 1e-9}] \
        err_gain    [expr {[dict get $tail error_gain] / [dict get $tail det_k]}] \
        err_share   [dict get $detector err_share] \
        ref_gain    [dict get $detector ref_gain] \
        ref_share   [dict get $detector ref_share] \
        ref_null    $reference \
        int_rate    [expr {[dict get $integrator rate] * 1e9}] \
        int_prop    [dict get $integrator proportional] \
        int_tau     [expr {[dict get $integrator tau] * 1e-9}] \
        int_damping [dict get $integrator damping] \
        int_offset  [dict get $integrator input_offset] \
        int_low     [dict get $integrator low] \
        int_high    [dict get $integrator high] \
        gm2_balance [dict get $gm2 balance] \
        gm2_gain    [dict get $tail gm2_gain] \
        gm2_low     [dict get $gm2 low] \
        gm2_high    [dict get $gm2 high] \
        gm2_tau     [expr {[dict get $gm2 tau] * 1e-9}] \
        fscale      1.0
}

# Operating point of the model, where the error equals the integrator's
# input offset, for the nodeset.
proc model::operating_point {fit} {
    dict with fit {
        set error     $int_offset
        set envelope  [expr {$det_venv + $error / $err_gain}]
        set amplitude [expr {$amp_null + $error / ($err_gain * $det_k)}]
        set gm2       [expr {$gm2_balance - $fscale * $gm2_gain * $error}]
        set tail      [expr {$amplitude / $tank_k + $tank_knee - $gm2}]
        if {abs($tail_curve) < 1e-9 * $tail_gm} {
            set shift [expr {($tail - $tail_i) / $tail_gm}]
        } else {
            set shift [expr {(sqrt($tail_gm ** 2 + 4.0 * $tail_curve * ($tail - $tail_i))
                              - $tail_gm) / (2.0 * $tail_curve)}]
        }
        set vctrl     [expr {$tail_vctrl + $shift}]
    }
    dict create amplitude $amplitude envelope $envelope error $error \
        integral $vctrl vctrl $vctrl tail $tail gm2 $gm2
}

# F, the loop gain of the Gm2 path alone, at the fit's fscale.
proc model::f_weight {fit} {
    dict with fit {
        expr {$fscale * $tank_k * $det_k * $err_gain * $gm2_gain}
    }
}

proc model::run_model {fit stimulus osdi} {
    set card [join [lmap {name value} $fit {format "+ %-11s = %.10g" $name $value}] \n]
    set nodeset [join [lmap {name value} [model::operating_point $fit] {
        format "v(%s)=%.10g" $name $value
    }] " "]
    model::simulate [model::deck loop [list @MODEL@ \n$card @VREF_PWL@ [dict get $stimulus pwl] \
        @NODESET@ $nodeset @OSDI@ $osdi @STOP@ [dict get $stimulus stop]]]

    # settling by the vco bench's own rule
    set v [model::raw loop.raw {v(amplitude)}]
    set envelope [dict create t [dict get $v time] a [dict get $v v(amplitude)] \
        start [lindex [dict get $v time] 0] end [lindex [dict get $v time] end]]
    lassign [dict get $::meas::vco amplitude_window] from to
    set a0 [meas::envelope_mean $envelope $from $to "model amplitude"]
    set a_end [meas::tail_value $envelope [dict get $::meas::vco tail_windows]]
    dict merge [meas::step_response $envelope $a0 $a_end] [dict create a0_v $a0 a_end_v $a_end]
}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

proc model::main {} {
    variable root
    variable run
    global env

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file isfile $env($name)]} {
            error "$name names $env($name), which does not exist"
        }
    }
    set osdi [file join $root build model loss_loop.osdi]
    if {![file isfile $osdi]} {
        error "$osdi not found, run make model first"
    }
    set dir [file normalize $env(SIGNOFF_DIR)]
    file mkdir $dir
    set run [dict create dir $dir header [file normalize $env(SIGNOFF_HEADER)] \
        netlist [file normalize $env(SIGNOFF_NETLIST)] top [file join $dir top.spice]]
    dict set run instances [model::top_cell [dict get $run top]]
    cd $dir

    # The vco bench's hookup includes the coil through $ROOT, which ngspice
    # takes from the environment.
    set env(ROOT) $root
    set stimulus [model::stimulus]

    # transistor run in the background, block benches meanwhile
    variable macro [model::start [model::macro_deck]]
    set ramp   [model::tail_ramp]
    set tail   [model::tail_levels [dict get $ramp vctrl]]
    set vcm    [dict get $tail vcm]
    set integrator [model::integrator $vcm [dict get $tail vctrl]]
    set gm2        [model::gm2 $vcm [dict get $tail vctrl]]
    set detector   [model::detector [dict get $ramp frequency_ghz] [dict get $tail amp_null]]

    # model through the reference step
    set fit [model::fit $tail $detector $integrator $gm2 [dict get $stimulus level]]
    model::write_file [file join $dir fit.tcl] "set fit {\n[join [lmap {name value} $fit {
        format "    %-11s %.10g" $name $value
    }] \n]\n}\n"
    set model [model::run_model $fit $stimulus $osdi]

    set job $macro
    unset macro
    model::finish $job
    set transistors [model::macro_figures]

    set t_model [dict get $model settle_ns]
    set t_transistors [dict get $transistors settle_ns]
    if {$t_model eq "nan" || $t_transistors eq "nan"} {
        set error nan
    } else {
        set error [expr {100.0 * abs($t_model - $t_transistors) / $t_transistors}]
    }

    set f_weight [model::f_weight $fit]
    dict with fit {
        set w_i [expr {$tank_k * $det_k * $err_gain * $tail_gm * $int_rate}]
    }
    set figures [dict create \
        settle_err_pct           $error \
        settle_ns                $t_model \
        transistor_settle_ns     $t_transistors \
        overshoot_pct            [dict get $model overshoot_pct] \
        transistor_overshoot_pct [dict get $transistors overshoot_pct] \
        step_v                   [expr {[dict get $model a_end_v] - [dict get $model a0_v]}] \
        transistor_step_v        [expr {[dict get $transistors a_end_v] - [dict get $transistors a0_v]}] \
        f_weight                 $f_weight \
        w_i_per_us               [expr {$w_i * 1e-6}] \
        tank_tau_ns              [expr {[dict get $fit tank_tau] * 1e9}] \
        tank_margin              [dict get $fit tank_margin] \
        tank_k_v_per_ma          [expr {[dict get $fit tank_k] * 1e-3}] \
        tank_knee_ma             [expr {[dict get $fit tank_knee] * 1e3}] \
        tail_gm_ms               [expr {[dict get $fit tail_gm] * 1e3}] \
        amp_per_vctrl            [expr {[dict get $fit tank_k] * [dict get $fit tail_gm]}] \
        tail_curve_ms_per_v      [expr {[dict get $fit tail_curve] * 1e3}] \
        tail_vctrl_v             [dict get $fit tail_vctrl] \
        tail_i_ma                [expr {[dict get $fit tail_i] * 1e3}] \
        det_attack_ns            [expr {[dict get $fit det_attack] * 1e9}] \
        det_release_ns           [expr {[dict get $fit det_release] * 1e9}] \
        det_k                    [dict get $fit det_k] \
        amp_null_v               [dict get $fit amp_null] \
        err_fast_ns              [expr {[dict get $fit err_fast] * 1e9}] \
        err_slow_ns              [expr {[dict get $fit err_slow] * 1e9}] \
        err_gain                 [dict get $fit err_gain] \
        err_share                [dict get $fit err_share] \
        ref_gain                 [dict get $fit ref_gain] \
        ref_share                [dict get $fit ref_share] \
        int_rate_per_us          [expr {[dict get $fit int_rate] * 1e-6}] \
        int_prop                 [dict get $fit int_prop] \
        int_tau_ns               [expr {[dict get $fit int_tau] * 1e9}] \
        int_damping              [dict get $fit int_damping] \
        int_offset_mv            [expr {[dict get $fit int_offset] * 1e3}] \
        int_low_v                [dict get $fit int_low] \
        int_high_v               [dict get $fit int_high] \
        gm2_balance_ma           [expr {[dict get $fit gm2_balance] * 1e3}] \
        gm2_gain_ms              [expr {[dict get $fit gm2_gain] * 1e3}] \
        gm2_dc_gain_ms           [expr {[dict get $gm2 slope] * 1e3}] \
        gm2_low_ma               [expr {[dict get $fit gm2_low] * 1e3}] \
        gm2_high_ma              [expr {[dict get $fit gm2_high] * 1e3}] \
        gm2_tau_ns               [expr {[dict get $fit gm2_tau] * 1e9}] \
        sine_det_k               [dict get $detector sine_k] \
        sine_err_gain            [dict get $detector sine_gain] \
        frequency_ghz            [dict get $ramp frequency_ghz]]
    return $figures
}

# The procedures can be sourced without running the bench.
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

try {
    set figures [model::main]
} on error {message options} {
    if {[info exists model::macro]} {
        model::stop $model::macro
    }
    puts stderr "model: $message"
    exit 1
}
dict for {name value} $figures {
    puts "$name = [meas::format_figure $value]"
}
