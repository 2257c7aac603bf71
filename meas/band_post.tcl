# ------------------------------------------------------------------------------
# band_post.tcl: figures of the band bench
# ------------------------------------------------------------------------------

lappend auto_path [file dirname [file normalize [info script]]]
package require meas 1.0

try {
    if {![info exists env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set"
    }
    set raw [meas::read_raw [file join $env(SIGNOFF_DIR) band.raw]]
    set vectors [meas::pick $raw {time v(tp) v(tn) v(vtune) v(b0) v(b1)}]
    set figures [meas::band_figures $vectors $env(SIGNOFF_VDD)]
} on error message {
    puts stderr "band_post: $message"
    exit 1
}

dict for {name frequency} [dict get $figures cases] {
    puts "freq_${name}_ghz = [meas::format_figure $frequency]"
}
puts "cover_mhz = [meas::format_figure [dict get $figures cover_mhz]]"
