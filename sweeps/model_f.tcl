# ------------------------------------------------------------------------------
# model_f.tcl: the envelope model over F from the model bench's fits
# ------------------------------------------------------------------------------
# Usage: tclsh sweeps/model_f.tcl FOLDER SCALE...
# FOLDER holds one run folder of the model bench per corner, each with its
# fit.tcl. Prints "model_f CORNER fscale=S: name=value, ..." for every scale.

set root [file dirname [file dirname [file normalize [info script]]]]
set ::root $root
source [file join $root benches model.tcl]

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh sweeps/model_f.tcl FOLDER SCALE..."
    exit 2
}
set scales [lassign $argv folder]
set folder [file normalize $folder]
set osdi [file join $root build model loss_loop.osdi]

try {
    if {![file isfile $osdi]} {
        error "$osdi not found, run make model first"
    }
    set stimulus [model::stimulus]
    set corners [lsort [glob -nocomplain -types d -directory $folder *]]
    if {$corners eq ""} {
        error "$folder holds no run of the model bench"
    }
    foreach corner_dir $corners {
        set corner [file tail $corner_dir]
        set fit_file [file join $corner_dir fit.tcl]
        if {![file isfile $fit_file]} {
            error "$fit_file is missing"
        }
        unset -nocomplain fit
        source $fit_file
        set fitted $fit

        foreach scale $scales {
            if {![string is double -strict $scale] || $scale < 0.0} {
                error "scale '$scale' is not a number at or above zero"
            }

            # one folder per scale, so every deck and raw file is kept
            set dir [file join $corner_dir fscale_$scale]
            file mkdir $dir
            cd $dir
            set model::run [dict create dir $dir header none netlist none top none instances {}]
            set fit [dict merge $fitted [dict create fscale $scale]]
            set figures [model::run_model $fit $stimulus $osdi]

            # Gm2 output current over the vco bench's frequency window (ns)
            set v [model::raw loop.raw {v(gm2)}]
            set t [dict get $v time]
            set gm2 [lmap value [dict get $v v(gm2)] {expr {$value * 1e3}}]
            set current [meas::mean $t $gm2 300.0 390.0 {model Gm2 current}]

            set items {}
            foreach {name value} [list f_weight [model::f_weight $fit] \
                    settle_ns [dict get $figures settle_ns] \
                    overshoot_pct [dict get $figures overshoot_pct] igm2_ma $current] {
                lappend items "$name=[meas::format_figure $value]"
            }
            puts "model_f $corner fscale=$scale: [join $items {, }]"
        }
    }
} on error message {
    puts stderr "model_f: $message"
    exit 1
}
