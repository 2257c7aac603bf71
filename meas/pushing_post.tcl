# ------------------------------------------------------------------------------
# pushing_post.tcl: figures of the pushing bench
# ------------------------------------------------------------------------------

lappend auto_path [file dirname [file normalize [info script]]]
package require meas 1.0

try {
    set raw [meas::read_raw [file join $env(SIGNOFF_DIR) pushing.raw]]
    set vectors [meas::pick $raw {time v(tp) v(tn) v(vdd)}]
    set figures [meas::pushing_figures $vectors]
} on error message {
    puts stderr "pushing_post: $message"
    exit 1
}

foreach name {mhz_per_v f_before_mhz f_after_mhz vdd_before_v vdd_after_v step_ns} {
    puts "$name = [meas::format_figure [dict get $figures $name]]"
}
