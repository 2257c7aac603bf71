# ------------------------------------------------------------------------------
# pkgIndex.tcl: package index of the measurement code
# ------------------------------------------------------------------------------

package ifneeded meas 1.0 [list apply {{dir} {
    foreach file {raw.tcl wave.tcl figures.tcl fit.tcl} {
        source [file join $dir $file]
    }
    package provide meas 1.0
}} $dir]
