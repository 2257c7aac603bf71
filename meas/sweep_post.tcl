# ------------------------------------------------------------------------------
# sweep_post.tcl: vco figures and Gm2 current of the F sweep
# ------------------------------------------------------------------------------

lappend auto_path [file dirname [file normalize [info script]]]
package require meas 1.0

set gm2 {i(@m.xdut.xgm2.xmo.msky130_fd_pr__nfet_01v8_lvt[id])}

try {
    set raw [meas::read_raw [file join $env(SIGNOFF_DIR) vco.raw]]
    set vectors [meas::pick $raw [list time v(tp) v(tn) v(en) i(vdd) $gm2]]
    set figures [meas::vco_figures $vectors]
    set t [meas::nanoseconds [dict get $vectors time]]
    set current [lmap value [dict get $vectors $gm2] {expr {$value * 1e3}}]
    dict set figures igm2_ma [meas::mean $t $current 300.0 390.0 {Gm2 current}]
    lassign [meas::extremes $t $current 10.0 700.0] lowest highest
    dict set figures igm2_max_ma $highest
} on error message {
    puts stderr "sweep_post: $message"
    exit 1
}

foreach name {
    freq_ghz idd_ma amp_dev_db a0_v a_end_v settle_ns overshoot_pct startup_ns igm2_ma igm2_max_ma
} {
    puts "$name = [meas::format_figure [dict get $figures $name]]"
}
