# ------------------------------------------------------------------------------
# vco_post.tcl: figures of the vco bench
# ------------------------------------------------------------------------------

lappend auto_path [file dirname [file normalize [info script]]]
package require meas 1.0

try {
    set raw [meas::read_raw [file join $env(SIGNOFF_DIR) vco.raw]]
    set vectors [meas::pick $raw {time v(tp) v(tn) v(en) i(vdd)}]
    set figures [meas::vco_figures $vectors]
} on error message {
    puts stderr "vco_post: $message"
    exit 1
}

foreach name {
    freq_ghz hd3_dbc idd_ma amp_dev_db a0_v a_end_v settle_ns overshoot_pct startup_ns
} {
    puts "$name = [meas::format_figure [dict get $figures $name]]"
}
