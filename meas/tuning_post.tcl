# ------------------------------------------------------------------------------
# tuning_post.tcl: figures of the tuning bench
# ------------------------------------------------------------------------------

lappend auto_path [file dirname [file normalize [info script]]]
package require meas 1.0

try {
    if {![info exists env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set"
    }
    set raw [meas::read_raw [file join $env(SIGNOFF_DIR) tuning.raw]]
    set vectors [meas::pick $raw {time v(tp) v(tn) v(vtune) v(b0) v(b1)}]
    set figures [meas::tuning_figures $vectors $env(SIGNOFF_VDD)]
} on error message {
    puts stderr "tuning_post: $message"
    exit 1
}

# one amplitude line per hold, every one judged
foreach hold [dict get $figures holds] {
    puts "amp_dev_db = [meas::format_figure [dict get $hold db]]"
}
foreach hold [dict get $figures holds] {
    set name "hold_c[dict get $hold code]_[dict get $hold label]"
    puts "${name}_mhz = [meas::format_figure [dict get $hold freq_mhz]]"
    puts "${name}_db = [meas::format_figure [dict get $hold db]]"
}

foreach {code range} [dict get $figures codes] {
    puts "cover_c${code}_mhz = [meas::format_figure [dict get $range margin_mhz]]"
    puts "fmin_c${code}_mhz = [meas::format_figure [dict get $range fmin_mhz]]"
    puts "fmax_c${code}_mhz = [meas::format_figure [dict get $range fmax_mhz]]"
}
puts "cover_mhz = [meas::format_figure [dict get $figures cover_mhz]]"
