# ------------------------------------------------------------------------------
# meas.test: tests of the measurement package and post scripts
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require meas 1.0
source [file join $root tests support.tcl]

# scratch files outside the work tree
set temporary [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    meas_test_[pid]]
file mkdir $temporary
configure -tmpdir $temporary

set cases   [file join $root tests cases]
set scratch [makeDirectory meas_runs]
set pi      3.14159265358979323846

customMatch within {apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && $actual ne "nan"
          && abs($actual - $value) <= $tolerance}
}}}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Writes a bench file once per case name and returns its folder.
proc case_folder {bench name args} {
    global scratch
    set folder [file join $scratch $bench-$name]
    if {![file isdirectory $folder]} {
        file mkdir $folder
        support::${bench}_case $folder {*}$args
    }
    return $folder
}

# Vectors of a vco case, read once.
proc vco_vectors {name args} {
    global vector_cache
    if {![info exists vector_cache($name)]} {
        set raw [meas::read_raw [file join [case_folder vco $name {*}$args] vco.raw]]
        set vector_cache($name) [meas::pick $raw {time v(tp) v(tn) v(en) i(vdd)}]
    }
    return $vector_cache($name)
}

# Figures of a vco case, computed once.
proc vco {name args} {
    global vco_cache
    if {![info exists vco_cache($name)]} {
        set vco_cache($name) [meas::vco_figures [vco_vectors $name {*}$args]]
    }
    return $vco_cache($name)
}

# Base case with the tank nodes swapped and the supply current negated.
proc swapped_vectors {} {
    set vectors [vco_vectors base]
    dict create time [dict get $vectors time] v(tp) [dict get $vectors v(tn)] \
        v(tn) [dict get $vectors v(tp)] v(en) [dict get $vectors v(en)] \
        i(vdd) [lmap value [dict get $vectors i(vdd)] {expr {-$value}}]
}

# Figures of a tuning case, computed once.
proc tuning {name laws amplitudes args} {
    global tuning_cache
    if {![info exists tuning_cache($name)]} {
        set folder [case_folder tuning $name $laws $amplitudes {*}$args]
        set raw [meas::read_raw [file join $folder tuning.raw]]
        set tuning_cache($name) [meas::tuning_figures \
            [meas::pick $raw {time v(tp) v(tn) v(vtune) v(b0) v(b1)}] 1.8]
    }
    return $tuning_cache($name)
}

# A tuning case's record under the band bench's file name.
proc band_folder {name laws amplitudes} {
    global scratch
    set folder [file join $scratch band-$name]
    if {![file isdirectory $folder]} {
        file mkdir $folder
        file copy [file join [case_folder tuning $name $laws $amplitudes] tuning.raw] \
            [file join $folder band.raw]
    }
    return $folder
}

# Vectors of a band case.
proc band_vectors {name laws amplitudes} {
    set raw [meas::read_raw [file join [band_folder $name $laws $amplitudes] band.raw]]
    meas::pick $raw {time v(tp) v(tn) v(vtune) v(b0) v(b1)}
}

# Copy of a raw file as band.raw in a folder of its own.
proc as_band {source name} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    file copy -force $source [file join $folder band.raw]
    return $folder
}

# Figures of a pushing case, computed once.
proc pushing {name args} {
    global pushing_cache
    if {![info exists pushing_cache($name)]} {
        set raw [meas::read_raw [file join [case_folder pushing $name {*}$args] pushing.raw]]
        set pushing_cache($name) [meas::pushing_figures [meas::pick $raw {time v(tp) v(tn) v(vdd)}]]
    }
    return $pushing_cache($name)
}

# Copy of a run folder's raw file whose header declares fewer points than it holds.
proc understated {folder file name dropped} {
    global scratch
    set copy [file join $scratch $name]
    file mkdir $copy
    file copy -force [file join $folder $file] $copy
    support::understate_points [file join $copy $file] $dropped
    return $copy
}

# A short sine on a non-uniform grid, as {t y}.
proc sine {amplitude frequency stop {offset 0.0}} {
    global pi
    support::reseed 3
    set t [support::time_grid $stop]
    list $t [lmap time $t {expr {$offset + $amplitude * sin(2.0 * $pi * $frequency * $time)}}]
}

# Per-cycle tuning data along a ramp: volts in time order and a linear law.
proc ramp {from to f_from f_to {count 2000}} {
    set volts {}
    set frequencies {}
    for {set index 0} {$index < $count} {incr index} {
        set share [expr {$index / double($count - 1)}]
        lappend volts [expr {$from + ($to - $from) * $share}]
        lappend frequencies [expr {$f_from + ($f_to - $f_from) * $share}]
    }
    list $volts $frequencies
}

# Envelope holding the given means over the three tail windows.
set tail_windows {{590.0 600.0} {640.0 650.0} {690.0 700.0}}
proc tail_envelope {y1 y2 y3} {
    dict create t {590.0 600.0 640.0 650.0 690.0 700.0} \
        a [list $y1 $y1 $y2 $y2 $y3 $y3] start 0.0 end 700.0
}

# Tuning laws and amplitudes of two cases with the best code and the extreme
# amplitudes in opposite orders. Laws give MHz at 0.2 V and 1.6 V.
set laws_best_first {{2580 2350} {2530 2390} {2495 2330} {2520 2370}}
set laws_best_last  {{2520 2370} {2495 2330} {2530 2390} {2580 2350}}
set high_db 0.5
set low_db  -0.4
set a_high [expr {0.6 * pow(10.0, $high_db / 20.0)}]
set a_low  [expr {0.6 * pow(10.0, $low_db / 20.0)}]
set amplitudes_high_first [list [list $a_high 0.6] {0.6 0.6} [list 0.6 $a_low] {0.6 0.6}]
set amplitudes_low_first  [list [list $a_low 0.6] {0.6 0.6} [list 0.6 $a_high] {0.6 0.6}]

# Ideal margin of a law, less the pull of the 16-cycle mean at each ramp end
# (about nine cycles of an 80 ns ramp).
proc expected_margin {law} {
    lassign $law f_low f_high
    set cycles [expr {80.0 * 1e-3 * 0.5 * ($f_low + $f_high)}]
    set pull [expr {9.0 * ($f_low - $f_high) / $cycles}]
    expr {min(2400.0 - ($f_high + $pull), ($f_low - $pull) - 2483.5)}
}

# ------------------------------------------------------------------------------
# Waveform primitives
# ------------------------------------------------------------------------------

test wave-1.1 {trapezoid mean of a ramp on a non-uniform grid} -body {
    support::reseed 3
    set t [support::time_grid 10.0 0.37]
    set y [lmap time $t {expr {3.0 * $time - 1.0}}]
    meas::mean $t $y 2.5 7.25
} -match within -result {13.625 1e-9}

test wave-1.2 {mean outside the run is an error} -body {
    lassign [sine 0.6 2.44 10.0] t y
    meas::mean $t $y 5.0 12.0
} -returnCodes error -match glob -result {*outside the run*}

test wave-1.3 {noise near zero gives no crossings} -body {
    support::reseed 9
    set t [support::time_grid 20.0]
    set y [support::noise $t 5e-4]
    llength [meas::rising_crossings $t $y]
} -result 0

test wave-1.4 {parabola vertex with unequal spacing} -body {
    set t {1.0 1.3 2.1}
    set y [lmap time $t {expr {0.5 - 2.0 * ($time - 1.6) ** 2}}]
    lassign [meas::parabola_peak $t $y 1] time peak
    list [format %.9f $time] [format %.9f $peak]
} -result {1.600000000 0.500000000}

test wave-1.5 {envelope of a 0.3 V sine} -body {
    lassign [sine 0.3 2.44 40.0] t y
    set envelope [meas::envelope $t $y]
    meas::envelope_mean $envelope 5.0 35.0
} -match within -result {0.3 3e-4}

test wave-1.6 {envelope of a quiet record is its largest magnitude} -body {
    set t {0.0 1.0 2.0 3.0 4.0}
    set y {0.0 2e-4 -4e-4 1e-4 0.0}
    tcl::mathfunc::max {*}[dict get [meas::envelope $t $y] a]
} -match within -result {4e-4 1e-12}

test wave-1.7 {fundamental of a sine over whole cycles} -body {
    lassign [sine 0.45 2.44 20.0] t y
    set crossings [meas::crossings_in [meas::rising_crossings $t $y] 2.0 18.0]
    meas::harmonic $t $y [lindex $crossings 0] [lindex $crossings end] \
        [expr {[llength $crossings] - 1}] 1
} -match within -result {0.45 2e-3}

test wave-1.8 {frequency needs two crossings} -body {
    meas::frequency {1.0} 0.0 5.0
} -result nan

test wave-1.9 {tuning voltage labels} -body {
    lmap volts {0.2 1.6 0.25 1.0} {meas::voltage_label $volts}
} -result {0p2 1p6 0p25 1}

# ------------------------------------------------------------------------------
# Known sines through the vco figures
# ------------------------------------------------------------------------------

test vco-1.1 {frequency of a 2.44 GHz sine on a non-uniform grid} -body {
    dict get [vco base] freq_ghz
} -match within -result {2.44 1e-4}

test vco-1.2 {0.6 V peak reads 0 dB} -body {
    dict get [vco base] amp_dev_db
} -match within -result {0.0 0.05}

test vco-1.3 {half the amplitude reads -6 dB} -body {
    set vectors [vco_vectors base]
    foreach name {v(tp) v(tn)} {
        dict set vectors $name [lmap value [dict get $vectors $name] {
            expr {0.9 + 0.5 * ($value - 0.9)}
        }]
    }
    dict get [meas::vco_figures $vectors] amp_dev_db
} -match within -result {-6.0206 0.05}

test vco-1.4 {supply current is positive into the macro} -body {
    dict get [vco base] idd_ma
} -match within -result {5.0 0.01}

test vco-1.5 {supply current with the sign flipped reads negative} -body {
    dict get [meas::vco_figures [swapped_vectors]] idd_ma
} -match within -result {-5.0 0.01}

test vco-1.6 {swapped tank nodes give the same frequency and amplitude} -body {
    set figures [meas::vco_figures [swapped_vectors]]
    list [expr {abs([dict get $figures freq_ghz] - 2.44) < 1e-4}] \
        [expr {abs([dict get $figures amp_dev_db]) < 0.05}] \
        [expr {abs([dict get $figures settle_ns] - 40.0 * log(50.0)) < 3.0}]
} -result {1 1 1}

test vco-1.7 {third harmonic at -40 dBc} -body {
    dict get [vco hd40 -hd3 -40.0] hd3_dbc
} -match within -result {-40.0 0.5}

test vco-1.8 {third harmonic at -60 dBc} -body {
    dict get [vco hd60 -hd3 -60.0] hd3_dbc
} -match within -result {-60.0 2.0}

test vco-1.9 {pure sine has no third harmonic to speak of} -body {
    expr {[dict get [vco base] hd3_dbc] < -80.0}
} -result 1

test vco-1.10 {record values of the amplitude} -body {
    list [format %.3f [dict get [vco base] a0_v]] [format %.3f [dict get [vco base] a_end_v]]
} -result {0.600 0.660}

# ------------------------------------------------------------------------------
# Design-review cases of start-up and settling
# ------------------------------------------------------------------------------

test review-1.1 {start-up too slow to settle before 395 ns has no value} -body {
    dict get [vco slow_start -startup 100.0] startup_ns
} -result nan

test review-1.2 {fast start-up reads its 5% time} -body {
    dict get [vco base] startup_ns
} -match within -result [list [expr {30.0 * log(20.0)}] 2.0]

test review-1.3 {75 ns tail has no settling value} -body {
    dict get [vco tail75 -response {first 75.0}] settle_ns
} -result nan

test review-1.4 {150 ns tail has no settling value} -body {
    dict get [vco tail150 -response {first 150.0}] settle_ns
} -result nan

test review-1.5 {motionless envelope has no settling or overshoot value} -body {
    set figures [vco still -step 0.0 -response none]
    list [dict get $figures settle_ns] [dict get $figures overshoot_pct]
} -result {nan nan}

test review-1.6 {40 ns tail reads its 2% time} -body {
    dict get [vco base] settle_ns
} -match within -result [list [expr {40.0 * log(50.0)}] 3.0]

test review-1.7 {first-order tail has no overshoot} -body {
    dict get [vco base] overshoot_pct
} -match within -result {0.0 1.0}

test review-1.8 {underdamped response with 15% overshoot} -body {
    # damping for 15% overshoot, 0.1 rad/ns natural frequency
    set zeta [expr {-log(0.15) / sqrt($pi * $pi + log(0.15) ** 2)}]
    dict get [vco underdamped -response [list second $zeta 0.1]] overshoot_pct
} -match within -result {15.0 1.0}

test review-1.9 {loop moving the wrong way has no settling value} -body {
    dict get [vco falling -step -0.1] settle_ns
} -result nan

test review-1.10 {tail extrapolation falls back to the last mean} -body {
    # settled, ringing and diverging tails
    lmap means {{0.66 0.66 0.66} {0.67 0.65 0.661} {0.60 0.62 0.66}} {
        meas::tail_value [tail_envelope {*}$means] $tail_windows
    }
} -result {0.66 0.661 0.66}

test review-1.11 {geometric tail extrapolates to its limit} -body {
    meas::tail_value [tail_envelope 0.65 0.655 0.6575] $tail_windows
} -match within -result {0.66 1e-12}

# ------------------------------------------------------------------------------
# Tuning
# ------------------------------------------------------------------------------

test tuning-1.1 {eight holds, highest amplitude first} -body {
    set holds [dict get [tuning best_first $laws_best_first $amplitudes_high_first] holds]
    set values [lmap hold $holds {dict get $hold db}]
    list [llength $values] [format %.2f [lindex $values 0]] \
        [format %.2f [tcl::mathfunc::max {*}$values]] [format %.2f [tcl::mathfunc::min {*}$values]]
} -result {8 0.50 0.50 -0.40}

test tuning-1.2 {eight holds, lowest amplitude first} -body {
    set holds [dict get [tuning best_last $laws_best_last $amplitudes_low_first] holds]
    set values [lmap hold $holds {dict get $hold db}]
    list [llength $values] [format %.2f [lindex $values 0]] \
        [format %.2f [tcl::mathfunc::max {*}$values]] [format %.2f [tcl::mathfunc::min {*}$values]]
} -result {8 -0.40 0.50 -0.40}

test tuning-1.3 {every code has a hold at each tuning end} -body {
    set holds [dict get [tuning best_first $laws_best_first $amplitudes_high_first] holds]
    lsort [lmap hold $holds {string cat c [dict get $hold code] _ [dict get $hold label]}]
} -result {c0_0p2 c0_1p6 c1_0p2 c1_1p6 c2_0p2 c2_1p6 c3_0p2 c3_1p6}

test tuning-1.4 {hold frequencies follow the tuning laws} -body {
    set worst 0.0
    foreach hold [dict get [tuning best_first $laws_best_first $amplitudes_high_first] holds] {
        lassign [lindex $laws_best_first [dict get $hold code]] f_low f_high
        set expected [expr {[dict get $hold vtune] < 0.9 ? $f_low : $f_high}]
        set worst [expr {max($worst, abs([dict get $hold freq_mhz] - $expected))}]
    }
    set worst
} -match within -result {0.0 0.5}

test tuning-1.5 {cover is the best code's margin, best code first} -body {
    set figures [tuning best_first $laws_best_first $amplitudes_high_first]
    set margins [lmap code {0 1 2 3} {dict get $figures codes $code margin_mhz}]
    list [expr {[dict get $figures cover_mhz] == [lindex $margins 0]}] \
        [expr {[lindex $margins 0] > [tcl::mathfunc::max {*}[lrange $margins 1 end]]}] \
        [dict get $figures cover_mhz]
} -match glob -result {1 1 *}

test tuning-1.6 {cover is the best code's margin, best code last} -body {
    set figures [tuning best_last $laws_best_last $amplitudes_low_first]
    set margins [lmap code {0 1 2 3} {dict get $figures codes $code margin_mhz}]
    list [expr {[dict get $figures cover_mhz] == [lindex $margins 3]}] \
        [expr {[lindex $margins 3] > [tcl::mathfunc::max {*}[lrange $margins 0 2]]}]
} -result {1 1}

test tuning-1.7 {cover reads the expected margin of the best law} -body {
    dict get [tuning best_last $laws_best_last $amplitudes_low_first] cover_mhz
} -match within -result [list [expected_margin [lindex $laws_best_last 3]] 2.0]

test tuning-1.8 {every code's margin, low and high side limited} -body {
    set figures [tuning best_first $laws_best_first $amplitudes_high_first]
    set worst 0.0
    foreach code {0 1 2 3} {
        set error [expr {[dict get $figures codes $code margin_mhz]
            - [expected_margin [lindex $laws_best_first $code]]}]
        set worst [expr {max($worst, abs($error))}]
    }
    set worst
} -match within -result {0.0 2.0}

test tuning-1.9 {falling tuning ramp covers the whole range} -body {
    # code 1 ramps from 1.6 V down to 0.2 V
    set range [dict get [tuning best_first $laws_best_first $amplitudes_high_first] codes 1]
    list [expr {[dict get $range vmin] < 0.3}] [expr {[dict get $range vmax] > 1.5}]
} -result {1 1}

test tuning-2.1 {margin limited at the low band edge} -body {
    lassign [ramp 0.2 1.6 2550.0 2380.0] volts frequencies
    dict get [meas::falling_range $volts $frequencies] margin_mhz
} -match within -result {20.0 1.0}

test tuning-2.2 {margin limited at the high band edge} -body {
    lassign [ramp 0.2 1.6 2500.0 2300.0] volts frequencies
    dict get [meas::falling_range $volts $frequencies] margin_mhz
} -match within -result {16.5 1.0}

test tuning-2.3 {frequency rising with the tuning voltage gives no range} -body {
    lassign [ramp 0.2 1.6 2300.0 2600.0] volts frequencies
    set range [meas::falling_range $volts $frequencies]
    list [expr {[dict get $range vmax] - [dict get $range vmin] < 0.01}] \
        [expr {[dict get $range margin_mhz] < 0.0}]
} -result {1 1}

test tuning-2.4 {falling ramp in time, frequency falling as the voltage rises} -body {
    lassign [ramp 1.6 0.2 2380.0 2550.0] volts frequencies
    set range [meas::falling_range $volts $frequencies]
    list [expr {[dict get $range vmin] < 0.25 && [dict get $range vmax] > 1.55}] \
        [expr {abs([dict get $range margin_mhz] - 20.0) < 1.0}]
} -result {1 1}

test tuning-2.5 {falling ramp in time, frequency rising with the voltage} -body {
    lassign [ramp 1.6 0.2 2600.0 2300.0] volts frequencies
    set range [meas::falling_range $volts $frequencies]
    expr {[dict get $range vmax] - [dict get $range vmin] < 0.01}
} -result 1

test tuning-2.6 {only the falling part of a turning curve counts} -body {
    set volts {}
    set frequencies {}
    for {set index 0} {$index < 400} {incr index} {
        set v [expr {0.2 + 1.4 * $index / 399.0}]
        lappend volts $v
        lappend frequencies [expr {$v < 1.0 ? 2560.0 - 200.0 * ($v - 0.2) : 2400.0 + 50.0 * ($v - 1.0)}]
    }
    set range [meas::falling_range $volts $frequencies]
    list [expr {abs([dict get $range vmax] - 1.0) < 0.05}] [expr {[dict get $range vmin] < 0.25}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Band
# ------------------------------------------------------------------------------

test band-1.1 {hold frequencies at the ends of codes 0 and 3} -body {
    set vectors [band_vectors best_first $laws_best_first $amplitudes_high_first]
    set holds [dict get [meas::band_figures $vectors 1.8] cases]
    set expected {c0_0p2 2.580 c0_1p6 2.350 c3_0p2 2.520 c3_1p6 2.370}
    set worst 0.0
    dict for {name frequency} $expected {
        set worst [expr {max($worst, abs([dict get $holds $name] - $frequency))}]
    }
    list [dict keys $holds] [expr {$worst < 5e-4}]
} -result {{c0_0p2 c0_1p6 c3_0p2 c3_1p6} 1}

test band-1.2 {cover limited at the low band edge} -body {
    set vectors [band_vectors best_first $laws_best_first $amplitudes_high_first]
    dict get [meas::band_figures $vectors 1.8] cover_mhz
} -match within -result {30.0 0.5}

test band-1.3 {cover limited at the high band edge} -body {
    set vectors [band_vectors best_last $laws_best_last $amplitudes_low_first]
    dict get [meas::band_figures $vectors 1.8] cover_mhz
} -match within -result {36.5 0.5}

test band-1.4 {record without code 3 is an error} -body {
    set vectors [band_vectors best_first $laws_best_first $amplitudes_high_first]
    dict set vectors v(b1) [lmap value [dict get $vectors v(b1)] {expr {0.0}}]
    meas::band_figures $vectors 1.8
} -returnCodes error -match glob -result {*no c3_0p2 hold*}

# ------------------------------------------------------------------------------
# Pushing
# ------------------------------------------------------------------------------

test pushing-1.1 {pushing of 20 MHz/V} -body {
    dict get [pushing rising] mhz_per_v
} -match within -result {20.0 0.5}

test pushing-1.2 {negative pushing on a falling step reads its magnitude} -body {
    dict get [pushing falling -supply_step -0.05 -pushing -20.0] mhz_per_v
} -match within -result {20.0 0.5}

test pushing-1.3 {pushing of 40 MHz/V} -body {
    dict get [pushing double -pushing 40.0] mhz_per_v
} -match within -result {40.0 0.5}

test pushing-1.4 {frequency falling as the supply rises reads its magnitude} -body {
    set figures [pushing pulled -pushing -20.0]
    list [expr {[dict get $figures f_after_mhz] < [dict get $figures f_before_mhz]}] \
        [expr {[dict get $figures vdd_after_v] > [dict get $figures vdd_before_v]}] \
        [format %.0f [dict get $figures mhz_per_v]]
} -result {1 1 20}

test pushing-2.1 {frequency kicks just outside the window before the step} -body {
    # The step is at 80 ns, so the window runs from 35 to 75 ns. Kicks sit
    # 0.1 ns outside both of its ends, clear of the samples that place its
    # first and last crossings, and in the settling after the step.
    dict get [pushing kicked -kicks {{30.0 34.9 200.0} {75.1 80.0 200.0} {80.0 110.0 -100.0}}] \
        mhz_per_v
} -match within -result {20.0 0.5}

# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

test raw-1.1 {missing raw file} -body {
    meas::read_raw [file join $scratch none vco.raw]
} -returnCodes error -match glob -result {*not found*}

test raw-1.2 {truncated raw file} -body {
    meas::read_raw [file join $cases truncated vco.raw]
} -returnCodes error -match glob -result {*truncated*}

test raw-1.3 {garbled header} -body {
    meas::read_raw [file join $cases garbled vco.raw]
} -returnCodes error -match glob -result {*garbled header*}

test raw-1.4 {variable count that disagrees with the list} -body {
    meas::read_raw [file join $cases miscounted vco.raw]
} -returnCodes error -match glob -result {*expected 7*}

test raw-1.5 {complex data} -body {
    meas::read_raw [file join $cases complex vco.raw]
} -returnCodes error -match glob -result {*complex*}

test raw-1.6 {missing vector} -body {
    set folder [case_folder vco no_supply -stop 20.0 -names {time v(tp) v(tn) v(en)}]
    meas::pick [meas::read_raw [file join $folder vco.raw]] {time v(tp) v(tn) v(en) i(vdd)}
} -returnCodes error -match glob -result {*no vector i(vdd)*}

test raw-1.7 {ascii and binary forms read alike} -body {
    set binary [meas::read_raw [file join [case_folder vco short_binary -stop 20.0] vco.raw]]
    set ascii  [meas::read_raw [file join [case_folder vco short_ascii -stop 20.0 -format ascii] vco.raw]]
    set worst 0.0
    foreach name [dict get $binary names] {
        foreach a [dict get $binary vectors $name] b [dict get $ascii vectors $name] {
            set worst [expr {max($worst, abs($a - $b))}]
        }
    }
    list [dict get $ascii names] [expr {[dict get $ascii points] == [dict get $binary points]}] \
        [expr {$worst < 1e-12}]
} -result {{time v(tp) v(tn) v(en) i(vdd)} 1 1}

test raw-1.8 {run too short for the windows} -body {
    set folder [case_folder vco short_run -stop 500.0]
    meas::vco_figures [meas::pick [meas::read_raw [file join $folder vco.raw]] \
        {time v(tp) v(tn) v(en) i(vdd)}]
} -returnCodes error -match glob -result {*outside the run*}

test raw-1.9 {plain node and branch names are found} -body {
    set folder [case_folder vco plain_names -stop 5.0 -labels {time tp tn en vdd#branch}]
    set raw [meas::read_raw [file join $folder vco.raw]]
    dict keys [meas::pick $raw {time v(tp) i(vdd)}]
} -result {time v(tp) i(vdd)}

test raw-1.10 {NaN in the data} -body {
    set folder [file join $scratch nan]
    file mkdir $folder
    binary scan [binary format w 0x7ff8000000000000] q not_a_number
    support::write_raw [file join $folder vco.raw] {time v(tp)} \
        [list {0.0 1e-9 2e-9} [list 0.0 $not_a_number 0.0]]
    meas::read_raw [file join $folder vco.raw]
} -returnCodes error -match glob -result {*NaN*}

test raw-1.11 {header declaring fewer points than the data} -body {
    meas::read_raw [file join $cases trailing vco.raw]
} -returnCodes error -match glob -result {*400 data bytes beyond the 188 points*}

test raw-1.12 {ascii file with one point more than its header declares} -body {
    set folder [understated [case_folder vco short_ascii -stop 20.0 -format ascii] \
        vco.raw trailing_ascii 1]
    meas::read_raw [file join $folder vco.raw]
} -returnCodes error -match glob -result {*6 entries beyond*}

# ------------------------------------------------------------------------------
# Post scripts
# ------------------------------------------------------------------------------

set vco_post     [file join $root meas vco_post.tcl]
set tuning_post  [file join $root meas tuning_post.tcl]
set pushing_post [file join $root meas pushing_post.tcl]
set band_post    [file join $root meas band_post.tcl]

test post-1.1 {vco post script prints every figure} -body {
    set run [support::run_post $vco_post [case_folder vco base]]
    set figures [dict get $run figures]
    list [dict get $run status] [dict keys $figures] [dict get $figures freq_ghz]
} -result {0 {freq_ghz hd3_dbc idd_ma amp_dev_db a0_v a_end_v settle_ns overshoot_pct startup_ns} 2.44}

test post-1.2 {vco post script prints nan where a figure has no value} -body {
    set run [support::run_post $vco_post [case_folder vco still -step 0.0 -response none]]
    list [dict get $run status] [dict get $run figures settle_ns] [dict get $run figures startup_ns]
} -result {0 nan nan}

test post-1.3 {tuning post script prints one amplitude line per hold} -body {
    set folder [case_folder tuning best_first $laws_best_first $amplitudes_high_first]
    set run [support::run_post $tuning_post $folder]
    set figures [dict get $run figures]
    set values [dict get $figures amp_dev_db]
    list [dict get $run status] [llength $values] \
        [format %.2f [tcl::mathfunc::max {*}$values]] [format %.2f [tcl::mathfunc::min {*}$values]] \
        [dict exists $figures hold_c2_1p6_db] [dict exists $figures hold_c0_0p2_mhz] \
        [dict exists $figures cover_c3_mhz] [dict exists $figures fmin_c1_mhz] \
        [dict exists $figures cover_mhz]
} -result {0 8 0.50 -0.40 1 1 1 1 1}

test post-1.4 {pushing post script} -body {
    set run [support::run_post $pushing_post [case_folder pushing rising]]
    list [dict get $run status] [expr {abs([dict get $run figures mhz_per_v] - 20.0) < 0.5}]
} -result {0 1}

test post-1.5 {band post script prints each case and the cover} -body {
    set run [support::run_post $band_post \
        [band_folder best_first $laws_best_first $amplitudes_high_first]]
    set figures [dict get $run figures]
    list [dict get $run status] [dict keys $figures] \
        [expr {abs([dict get $figures cover_mhz] - 30.0) < 0.5}] \
        [expr {abs([dict get $figures freq_c3_1p6_ghz] - 2.37) < 5e-4}]
} -result {0 {freq_c0_0p2_ghz freq_c0_1p6_ghz freq_c3_0p2_ghz freq_c3_1p6_ghz cover_mhz} 1 1}

test post-2.1 {vco post script fails on bad or missing files} -body {
    set folder [file join $scratch empty]
    file mkdir $folder
    lmap folder [list $folder [file join $cases truncated] [file join $cases garbled] \
            [file join $cases complex] [file join $cases trailing] [case_folder vco no_supply]] {
        set run [support::run_post $vco_post $folder]
        list [expr {[dict get $run status] != 0}] [expr {[dict get $run error] ne ""}] \
            [dict size [dict get $run figures]]
    }
} -result {{1 1 0} {1 1 0} {1 1 0} {1 1 0} {1 1 0} {1 1 0}}

test post-2.2 {tuning and pushing post scripts fail on missing files} -body {
    set folder [file join $scratch empty]
    file mkdir $folder
    lmap script [list $tuning_post $pushing_post] {
        set run [support::run_post $script $folder]
        list [expr {[dict get $run status] != 0}] [expr {[dict get $run error] ne ""}]
    }
} -result {{1 1} {1 1}}

test post-2.3 {vco post script fails on a run too short for its windows} -body {
    set run [support::run_post $vco_post [case_folder vco short_run -stop 500.0]]
    list [expr {[dict get $run status] != 0}] [dict size [dict get $run figures]]
} -result {1 0}

test post-2.4 {pushing post script fails on one point beyond its header} -body {
    set folder [understated [case_folder pushing rising] pushing.raw pushing_trailing 1]
    set run [support::run_post $pushing_post $folder]
    list [expr {[dict get $run status] != 0}] [dict get $run error] [dict size [dict get $run figures]]
} -match glob -result {1 {*32 data bytes beyond*} 0}

test post-2.5 {band post script fails on bad, missing or incomplete records} -body {
    set empty [file join $scratch empty]
    file mkdir $empty
    set vectors [band_vectors best_first $laws_best_first $amplitudes_high_first]
    set names {time v(tp) v(tn) v(vtune) v(b0) v(b1)}
    set columns [lmap name $names {dict get $vectors $name}]
    lset columns end [lmap value [lindex $columns end] {expr {0.0}}]
    set no_code3 [file join $scratch band_no_code3]
    file mkdir $no_code3
    support::write_raw [file join $no_code3 band.raw] $names $columns
    set folders [list $empty $no_code3 \
        [as_band [file join $cases garbled vco.raw] band_garbled] \
        [as_band [file join $cases truncated vco.raw] band_truncated] \
        [as_band [file join [case_folder vco base] vco.raw] band_vco]]
    lmap folder $folders {
        set run [support::run_post $band_post $folder]
        list [expr {[dict get $run status] != 0}] [expr {[dict get $run error] ne ""}] \
            [dict size [dict get $run figures]]
    }
} -result {{1 1 0} {1 1 0} {1 1 0} {1 1 0} {1 1 0}}

cleanupTests
file delete -force $temporary
