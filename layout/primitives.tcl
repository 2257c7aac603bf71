# ------------------------------------------------------------------------------
# primitives.tcl: drawing procedures shared by the layout scripts
# ------------------------------------------------------------------------------
# The caller sets ::top to the cell being drawn before any device is placed.

proc grid {value} {format %.3f [expr {round($value * 200.0) / 200.0}]}

# Corners may come in either order.
proc rect {layer x0 y0 x1 y1} {
    corners $x0 $y0 $x1 $y1
    paint $layer
}

proc corners {x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]]um [grid [expr {min($y0, $y1)}]]um \
        [grid [expr {max($x0, $x1)}]]um [grid [expr {max($y0, $y1)}]]um
}

proc centred {x y size} {
    set x [grid $x]
    set y [grid $y]
    set h [expr {$size / 2.0}]
    box values [grid [expr {$x - $h}]]um [grid [expr {$y - $h}]]um \
        [grid [expr {$x + $h}]]um [grid [expr {$y + $h}]]um
}

proc via1 {x y} {centred $x $y 0.26; sky130::via1_draw}
proc via2 {x y} {centred $x $y 0.28; sky130::via2_draw}
proc via3 {x y} {centred $x $y 0.32; sky130::via3_draw}
proc via4 {x y} {centred $x $y 1.18; sky130::via4_draw}
proc stack {x y} {via1 $x $y; via2 $x $y}

# One cell per distinct device, drawn by the kit generator
proc device {generator params} {
    set name ${generator}
    foreach {key value} $params {append name _${key}[string map {. p} $value]}
    if {$name ni $::devices} {
        load $name
        box values 0 0 0 0
        sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $params]
        lappend ::devices $name
        load $::top
    }
    return $name
}

proc place {cell x y flip} {
    box values 0 0 0 0
    if {$flip} {
        getcell $cell h child 0 0 parent [grid $x]um [grid $y]um
    } else {
        getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    }
}

# ==============================================================================
# Risers, channels and links
# ==============================================================================
# Every block reaches its channel through metal3 risers. A channel holds one
# metal4 track per net, drawn after all blocks between its outer endpoints.

set devices  {}
set risers   {}
set verticals {}
set straps   {}
set tracks   [dict create]

proc riser {net x y side row} {
    lappend ::risers [list $net $x $y $side $row]
}

proc channel {name base nets} {
    set y $base
    foreach {net width} $nets {
        set y [expr {$y + 0.5}]
        dict set ::tracks $name $net [list [expr {$y + $width / 2.0}] $width {}]
        set y [expr {$y + $width}]
    }
    expr {$y + 0.5}
}

proc track_y {channel net} {
    if {![dict exists $::tracks $channel $net]} {
        error "net $net has no track in channel $channel"
    }
    lindex [dict get $::tracks $channel $net] 0
}

proc track_reach {channel net x} {
    set entry [dict get $::tracks $channel $net]
    lset entry 2 end+1 $x
    dict set ::tracks $channel $net $entry
}

proc vertical {net x y0 y1 width} {
    if {$y0 > $y1} {lassign [list $y0 $y1] y1 y0}
    set h [expr {$width / 2.0}]
    rect m3 [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
    lappend ::verticals [list $net [expr {$x - $h}] $y0 [expr {$x + $h}] $y1]
}

proc link {net x from to} {
    set y0 [track_y $from $net]
    set y1 [track_y $to $net]
    vertical $net $x $y0 $y1 0.6
    via3 $x $y0
    via3 $x $y1
    track_reach $from $net $x
    track_reach $to $net $x
}

# Risers of one net that land within a via pitch of each other share one via,
# bridged on metal3, so that their pads leave no gap under the spacing rules.
proc draw_risers {} {
    set landed [dict create]
    foreach entry $::risers {
        lassign $entry net x y side row
        set channel $::channel_of($row,$side)
        set target [track_y $channel $net]
        vertical $net $x $y $target 0.38
        set shared {}
        if {[dict exists $landed $channel,$net]} {
            foreach u [dict get $landed $channel,$net] {
                if {abs($u - $x) < 0.9} {set shared $u}
            }
        }
        if {$shared eq ""} {
            via3 $x $target
            dict lappend landed $channel,$net $x
        } else {
            rect m3 [expr {min($x, $shared) - 0.19}] [expr {$target - 0.21}] \
                [expr {max($x, $shared) + 0.19}] [expr {$target + 0.21}]
        }
        track_reach $channel $net $x
    }
}

proc draw_tracks {} {
    dict for {channel nets} $::tracks {
        dict for {net entry} $nets {
            lassign $entry y width reach
            if {[llength $reach] == 0} continue
            set x0 [expr {[tcl::mathfunc::min {*}$reach] - 0.7}]
            set x1 [expr {[tcl::mathfunc::max {*}$reach] + 0.7}]
            set h [expr {$width / 2.0}]
            rect m4 $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
        }
    }
}

# Metal3 of different nets closer than the rule would merge or fail DRC
# unseen, so overlaps stop the build here.
proc check_verticals {} {
    set faults {}
    set count [llength $::verticals]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $::verticals $i] net x0 y0 x1 y1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $::verticals $j] other u0 v0 u1 v1
            if {$net eq $other} continue
            if {$u0 < $x1 + 0.33 && $x0 < $u1 + 0.33 && $v0 < $y1 + 0.3 && $y0 < $v1 + 0.3} {
                lappend faults [format "metal3 of %s at %.2f %.2f..%.2f meets %s at %.2f %.2f..%.2f" \
                    $net $x0 $y0 $y1 $other $u0 $v0 $v1]
            }
        }
    }
    set count [llength $::straps]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $::straps $i] net x0 x1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $::straps $j] other u0 u1
            if {$net ne $other && $u0 < $x1 + 1.6 && $x0 < $u1 + 1.6} {
                lappend faults "metal5 strap of $net meets $other at $x0"
            }
        }
    }
    if {$faults ne {}} {
        error [join $faults \n]
    }
}

proc port_label {channel net} {
    set entry [dict get $::tracks $channel $net]
    lassign $entry y width reach
    set x [tcl::mathfunc::min {*}$reach]
    centred $x $y 0.3
    label $net c metal4
    port make
}

# Guard ring taps on both sides at height y, ring_x being the centre of the
# ring's side contacts.
proc ring_taps {row cx y ring_x net side} {
    foreach s {-1 1} {
        set x [expr {$cx + $s * ($ring_x + 0.45)}]
        rect m1 [expr {$cx + $s * $ring_x}] [expr {$y - 0.2}] [expr {$x + $s * 0.2}] [expr {$y + 0.2}]
        stack $x $y
        riser $net $x $y $side $row
    }
}

# ==============================================================================
# MOS blocks
# ==============================================================================
# A block is one generator instance holding devices side by side, each given
# as {fingers gate first second}: its first stripe, counted from the left of
# the unflipped block, is on net first and the stripes alternate from there.
# A gate of "-" makes a dummy, whose gate and outer stripe are strapped to its
# inner stripe, so that LVS drops it as a shorted device. Even stripes are tied
# to the upper metal2 bar, odd stripes to the lower one.

proc mos_geometry {w l nf} {
    set effective [expr {$nf > 1 ? max($l, 0.185) : $l}]
    set half [expr {ceil($effective / 2.0 * 200.0 - 1e-6) / 200.0}]
    set pitch [expr {2.0 * $half + 0.29}]
    set core [expr {($nf - 1) * $pitch + 2.0 * $half + 0.58}]
    set ring_x [expr {$core / 2.0 + 0.425}]
    set ring_y [expr {$w / 2.0 + 0.785}]
    dict create pitch $pitch ring_x $ring_x ring_y $ring_y width [expr {2.0 * $ring_x + 3.0}]
}

proc mos_block {row type w l cx cy flip devices directions} {
    set cx [grid $cx]
    set cy [grid $cy]
    set nf 0
    foreach device $devices {incr nf [lindex $device 0]}
    set geometry [mos_geometry $w $l $nf]
    dict with geometry {}
    set sign [expr {$flip ? -1.0 : 1.0}]
    set alternate [expr {$nf > 1 && $l < 0.26}]

    set cell [device sky130_fd_pr__${type}_01v8 \
        [list w $w l $l nf $nf viagl 100 viagr 100]]
    place $cell $cx $cy $flip

    # stripe and finger nets
    set stripe_net [lrepeat [expr {$nf + 1}] {}]
    set finger_gate {}
    set start 0
    foreach device $devices {
        lassign $device fingers gate first second
        for {set j 0} {$j <= $fingers} {incr j} {
            set net [expr {$j % 2 ? $second : $first}]
            set old [lindex $stripe_net [expr {$start + $j}]]
            if {$old ne "" && $old ne $net} {
                error "stripe [expr {$start + $j}] of block at $cx: $old against $net"
            }
            lset stripe_net [expr {$start + $j}] $net
        }
        for {set j 0} {$j < $fingers} {incr j} {
            lappend finger_gate $gate
        }
        incr start $fingers
    }

    set stripe_x {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripe_x [expr {$cx + $sign * ($i - $nf / 2.0) * $pitch}]
    }
    set finger_x {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend finger_x [expr {$cx + $sign * ($k + 0.5 - $nf / 2.0) * $pitch}]
    }

    set half_w [expr {$w / 2.0}]
    set pad [expr {max(0.145, ($l - 0.04) / 2.0)}]
    set bar [expr {min(1.0, max(0.36, $half_w - 0.3))}]
    set upper_y [expr {$cy + $half_w - 0.04 - $bar / 2.0}]
    set lower_y [expr {$cy - $half_w + 0.04 + $bar / 2.0}]
    set top_y [expr {$cy + $half_w + 0.29}]
    set bottom_y [expr {$cy - $half_w - 0.29}]

    # dummies, with gate and both stripes on the neighbour's net
    set dummy_stripes {}
    for {set k 0} {$k < $nf} {incr k} {
        if {[lindex $finger_gate $k] ne "-"} continue
        set outer [expr {$k == 0 ? 0 : $nf}]
        set inner [expr {$k == 0 ? 1 : $nf - 1}]
        set xg [lindex $finger_x $k]
        set xa [lindex $stripe_x $outer]
        set xb [lindex $stripe_x $inner]
        set s [expr {!$alternate || $k % 2 ? 1.0 : -1.0}]
        set y0 [expr {$cy + $s * ($half_w - 0.1)}]
        set y1 [expr {$cy + $s * ($half_w + 0.16)}]
        set y2 [expr {$cy + $s * ($half_w + 0.42)}]
        rect m1 [expr {$xa - 0.115}] [expr {min($y0, $y2)}] [expr {$xa + 0.115}] [expr {max($y0, $y2)}]
        rect m1 [expr {min($xa, $xg) - 0.145}] [expr {min($y1, $y2)}] \
            [expr {max($xa, $xg) + 0.145}] [expr {max($y1, $y2)}]
        rect m1 [expr {min($xa, $xb) - 0.115}] [expr {$cy - 0.2}] \
            [expr {max($xa, $xb) + 0.115}] [expr {$cy + 0.2}]
        lappend dummy_stripes $outer
    }

    # source and drain bars, one per run of stripes on one net and level
    set runs {}
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i in $dummy_stripes} continue
        set net [lindex $stripe_net $i]
        set level [expr {$i % 2}]
        set y [expr {$level ? $lower_y : $upper_y}]
        via1 [lindex $stripe_x $i] $y
        set key $net,$level
        if {[dict exists $runs $key] && [lindex [dict get $runs $key] end end] == $i - 2} {
            set list [dict get $runs $key]
            lset list end end+1 $i
            dict set runs $key $list
        } else {
            dict lappend runs $key [list $i]
        }
    }
    set sd_risers {}
    dict for {key list} $runs {
        lassign [split $key ,] net level
        set y [expr {$level ? $lower_y : $upper_y}]
        set side [dict get $directions $net]
        foreach stripes $list {
            set xa [lindex $stripe_x [lindex $stripes 0]]
            set xb [lindex $stripe_x [lindex $stripes end]]
            rect m2 [expr {min($xa, $xb) - 0.13}] [expr {$y - $bar / 2.0}] \
                [expr {max($xa, $xb) + 0.13}] [expr {$y + $bar / 2.0}]
            set chosen {}
            foreach i $stripes {
                if {$i % 6 == 3 * $level} {lappend chosen $i}
            }
            if {$chosen eq {}} {
                set chosen [list [lindex $stripes [expr {[llength $stripes] / 2}]]]
            }
            foreach i $chosen {
                set x [lindex $stripe_x $i]
                via2 $x $y
                riser $net $x $y $side $row
                lappend sd_risers [list $x $y $side]
            }
        }
    }

    # gates, one bar pair per run of fingers on one gate net
    set gate_runs {}
    set previous ""
    for {set k 0} {$k < $nf} {incr k} {
        set gate [lindex $finger_gate $k]
        if {$gate eq "-"} {set previous ""; continue}
        if {$gate eq $previous} {
            lset gate_runs end 1 end+1 $k
        } else {
            lappend gate_runs [list $gate [list $k]]
        }
        set previous $gate
    }
    foreach run $gate_runs {
        lassign $run gate fingers
        set side [dict get $directions $gate]
        set chosen {}
        foreach k $fingers {
            if {$k % 6 == 1} {lappend chosen $k}
        }
        if {$chosen eq {}} {
            # the finger farthest from the bars' risers that share its span
            set best -1
            foreach k $fingers {
                set x [lindex $finger_x $k]
                set distance 1e9
                foreach entry $sd_risers {
                    lassign $entry u v s
                    if {$alternate || $s eq $side} {
                        set distance [expr {min($distance, abs($u - $x))}]
                    }
                }
                if {$distance > $best} {set best $distance; set chosen [list $k]}
            }
        }
        set top {}
        set bottom {}
        foreach k $fingers {
            if {!$alternate || $k % 2} {lappend top [lindex $finger_x $k]}
            if {!$alternate || $k % 2 == 0} {lappend bottom [lindex $finger_x $k]}
        }
        set taps {}
        foreach k $chosen {lappend taps [lindex $finger_x $k]}
        set bars {}
        if {$alternate || $side eq "up"} {lappend bars $top_y $top}
        if {$alternate || $side eq "down"} {lappend bars $bottom_y $bottom}
        foreach {y xs} $bars {
            set all [concat $xs $taps]
            set x0 [expr {[tcl::mathfunc::min {*}$all] - $pad}]
            set x1 [expr {[tcl::mathfunc::max {*}$all] + $pad}]
            rect m1 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
            foreach x $taps {stack $x $y}
        }
        foreach x $taps {
            if {$side eq "up"} {
                set y [expr {$alternate ? $bottom_y : $top_y}]
            } else {
                set y [expr {$alternate ? $top_y : $bottom_y}]
            }
            riser $gate $x $y $side $row
        }
    }

    # guard ring
    lassign [dict get $directions ring] net side
    ring_taps $row $cx $cy $ring_x $net $side
    return [list [expr {$cy - $ring_y}] [expr {$cy + $ring_y}]]
}

# A single-finger device is too short for two bars, so its source (left) and
# drain (right) leave sideways on metal2 at mid-height, past the guard ring.
proc small_mos {row type w l cx cy flip gate source drain directions} {
    set cx [grid $cx]
    set cy [grid $cy]
    set geometry [mos_geometry $w $l 1]
    dict with geometry {}
    set sign [expr {$flip ? -1.0 : 1.0}]
    set cell [device sky130_fd_pr__${type}_01v8 [list w $w l $l nf 1 viagl 100 viagr 100]]
    place $cell $cx $cy $flip

    foreach {net s} [list $source -1.0 $drain 1.0] {
        set x [expr {$cx + $sign * $s * $pitch / 2.0}]
        set xe [expr {$cx + $sign * $s * ($ring_x + 1.2)}]
        centred $x $cy 0.26
        paint via1
        box grow n 0.03um
        box grow s 0.03um
        paint m1
        paint m2
        rect m2 [expr {min($x, $xe) - 0.13}] [expr {$cy - 0.16}] \
            [expr {max($x, $xe) + 0.13}] [expr {$cy + 0.16}]
        via2 $xe $cy
        riser $net $xe $cy [dict get $directions $net] $row
    }

    # The unused gate contact is widened to the minimum metal1 area.
    set side [dict get $directions $gate]
    set s [expr {$side eq "up" ? 1.0 : -1.0}]
    set y [expr {$cy + $s * ($w / 2.0 + 0.29)}]
    stack $cx $y
    riser $gate $cx $y $side $row
    set y [expr {$cy - $s * ($w / 2.0 + 0.29)}]
    rect m1 [expr {$cx - 0.18}] [expr {$y - 0.13}] [expr {$cx + 0.18}] [expr {$y + 0.13}]

    lassign [dict get $directions ring] net side
    set y [expr {$side eq "up" ? $cy + $ring_y - 0.4 : $cy - $ring_y + 0.4}]
    ring_taps $row $cx $y $ring_x $net $side
    return [list [expr {$cy - $ring_y}] [expr {$cy + $ring_y}]]
}

# ==============================================================================
# Resistor and MIM blocks
# ==============================================================================
# Resistors are drawn as series segments side by side, joined by metal1 at
# alternate ends. End A is the bottom of the first segment.

proc res_class {w} {string map {. p} [format %.2f $w]}

proc res_block {row spec cx cy flip end_a end_b side_a side_b} {
    lassign $spec w length segments
    set cx [grid $cx]
    set cy [grid $cy]
    set cell [device sky130_fd_pr__res_high_po_[res_class $w] \
        [list w $w l [expr {$length / $segments}] nx $segments viagl 100 viagr 100]]
    place $cell $cx $cy $flip
    res_wiring $row $spec $cx $cy $flip $end_a $end_b $side_a $side_b
    ring_taps $row $cx $cy [expr {(($segments - 1) * ($w + 0.48) + $w) / 2.0 + 0.565}] VSS $side_a
    set ring_y [expr {[res_height $spec] / 2.0}]
    return [list [expr {$cy - $ring_y}] [expr {$cy + $ring_y}]]
}

proc res_wiring {row spec cx cy flip end_a end_b side_a side_b} {
    lassign $spec w length segments
    set l [expr {$length / $segments}]
    set sign [expr {$flip ? -1.0 : 1.0}]
    set pitch [expr {$w + 0.48}]
    set half_pad [expr {$w < 0.5 ? 0.125 : 0.295}]
    set end_y [expr {$l / 2.0 + 0.9975}]

    set xs {}
    for {set i 0} {$i < $segments} {incr i} {
        lappend xs [expr {$cx + $sign * ($i - ($segments - 1) / 2.0) * $pitch}]
    }
    for {set i 0} {$i < $segments - 1} {incr i} {
        set y [expr {$i % 2 ? $cy - $end_y : $cy + $end_y}]
        set xa [lindex $xs $i]
        set xb [lindex $xs [expr {$i + 1}]]
        rect m1 [expr {min($xa, $xb) - $half_pad}] [expr {$y - 1.0}] \
            [expr {max($xa, $xb) + $half_pad}] [expr {$y + 1.0}]
    }
    set ya [expr {$cy - $end_y}]
    set yb [expr {$segments % 2 ? $cy + $end_y : $cy - $end_y}]
    foreach {x y net side} [list [lindex $xs 0] $ya $end_a $side_a \
                                [lindex $xs end] $yb $end_b $side_b] {
        stack $x $y
        riser $net $x $y $side $row
    }
}

# Matched resistors of one width share a single guard ring, with a dummy strip
# at each end whose ends go to VSS. The generator draws each member without a
# ring, the kit's guard_ring proc draws the ring, and the parts are flattened
# into one cell, so that implants and markers merge as in a generator cell.
# Members are {spec end_a end_b side_a side_b}, from left to right.
proc res_array {row cx cy members} {
    set cx [grid $cx]
    set cy [grid $cy]
    set w [lindex $members 0 0 0]
    set pitch [expr {$w + 0.48}]
    set first [lindex $members 0 0]
    set last [lindex $members end 0]
    set dummy_a [list $w [expr {[lindex $first 1] / [lindex $first 2]}] 1]
    set dummy_b [list $w [expr {[lindex $last 1] / [lindex $last 2]}] 1]
    set specs [list $dummy_a {*}[lmap member $members {lindex $member 0}] $dummy_b]

    set strips 0
    set longest 0.0
    foreach spec $specs {
        lassign $spec w length segments
        incr strips $segments
        set longest [expr {max($longest, $length / $segments)}]
    }
    set width [expr {($strips - 1) * $pitch + $w + 2.0 * 0.565}]
    set height [res_height [list $w $longest 1]]

    # centres of the parts, from the left strip
    set centres {}
    set x [expr {-($strips - 1) * $pitch / 2.0}]
    foreach spec $specs {
        set segments [lindex $spec 2]
        lappend centres [expr {$x + ($segments - 1) * $pitch / 2.0}]
        set x [expr {$x + $segments * $pitch}]
    }

    set name res_array_[res_class $w]_[join [lmap spec $specs {
        string map {. p} [format %.2f [expr {[lindex $spec 1] / [lindex $spec 2]}]]
    }] _]
    if {$name ni $::devices} {
        set parts {}
        foreach spec $specs {
            lassign $spec w length segments
            lappend parts [device sky130_fd_pr__res_high_po_[res_class $w] \
                [list w $w l [expr {$length / $segments}] nx $segments guard 0]]
        }
        load ${name}_parts
        foreach part $parts x $centres {
            place $part $x 0 0
        }
        box values 0 0 0 0
        sky130::guard_ring $width $height [dict merge $::sky130::ruleset [list \
            plus_diff_type psd plus_contact_type psc sub_type psub \
            guard_sub_surround [dict get $::sky130::ruleset sub_surround] \
            viagl 100 viagr 100]]
        flatten $name
        lappend ::devices $name
        load $::top
    }
    place $name $cx $cy 0

    foreach spec $specs x $centres member [list {} {*}$members {}] {
        if {$member eq ""} {
            set end_y [expr {[lindex $spec 1] / 2.0 + 0.9975}]
            foreach {y side} [list [expr {$cy - $end_y}] down [expr {$cy + $end_y}] up] {
                stack [expr {$cx + $x}] $y
                riser VSS [expr {$cx + $x}] $y $side $row
            }
        } else {
            lassign $member spec end_a end_b side_a side_b
            res_wiring $row $spec [expr {$cx + $x}] $cy 0 $end_a $end_b $side_a $side_b
        }
    }
    ring_taps $row $cx $cy [expr {$width / 2.0}] VSS down
    return [list [expr {$cy - $height / 2.0}] [expr {$cy + $height / 2.0}]]
}

proc res_width {spec} {
    lassign $spec w length segments
    expr {($segments - 1) * ($w + 0.48) + $w + 1.48 + 2.0 * 0.9}
}

proc res_height {spec} {
    lassign $spec w length segments
    expr {$length / $segments + 2.0 * 2.645}
}

proc array_width {members} {
    set strips 2
    foreach member $members {incr strips [lindex $member 0 2]}
    set w [lindex $members 0 0 0]
    expr {($strips - 1) * ($w + 0.48) + $w + 1.48 + 2.0 * 0.9}
}

# A MIM unit's plates both rise to metal5, the top plate in its middle and the
# bottom plate through a metal4 tab on the generator's bottom contact strip,
# and come down to their tracks on metal5.
proc mim_unit {spec cx cy top bottom channel flip} {
    lassign $spec w l
    set cx [grid $cx]
    set cy [grid $cy]
    set cell [device sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]]
    place $cell $cx $cy $flip
    set sign [expr {$flip ? -1.0 : 1.0}]

    set xt [expr {$cx - $sign * 0.73}]
    via4 $xt $cy
    mim_strap $top $xt $cy $channel

    set yb [expr {$cy - $l / 2.0 + 0.9}]
    rect m4 [expr {$cx + $sign * ($w / 2.0 + 0.43)}] [expr {$yb - 0.7}] \
        [expr {$cx + $sign * ($w / 2.0 + 2.0)}] [expr {$yb + 0.7}]
    set xb [expr {$cx + $sign * ($w / 2.0 + 1.3)}]
    via4 $xb $yb
    mim_strap $bottom $xb $yb $channel
}

proc mim_strap {net x y channel} {
    set target [track_y $channel $net]
    via4 $x $target
    rect m5 [expr {$x - 0.8}] [expr {min($y, $target) - 0.8}] \
        [expr {$x + 0.8}] [expr {max($y, $target) + 0.8}]
    lappend ::straps [list $net [expr {$x - 0.8}] [expr {$x + 0.8}]]
    track_reach $channel $net $x
}

proc mim_pitch {spec} {expr {[lindex $spec 0] + 4.0}}

# ==============================================================================
# Explicit wiring
# ==============================================================================

# Via array over a rectangle, with the enclosing metals
proc via_area {n x0 y0 x1 y1} {
    corners $x0 $y0 $x1 $y1
    sky130::via${n}_draw
}

# Stacked vias from metal1 (or the lowest given level) up to a higher metal
proc via_stack {x y from to} {
    if {$from < 3 && $to > 3} {centred $x $y 0.5; paint m3}
    for {set n $from} {$n < $to} {incr n} {
        centred $x $y [lindex {0 0.26 0.28 0.32 1.18} $n]
        sky130::via${n}_draw
    }
}

# Metal1 contacts down a source or drain stripe onto a metal2 bar
proc stripe_via {x y0 y1} {
    box values [grid [expr {$x - 0.13}]]um [grid $y0]um [grid [expr {$x + 0.13}]]um [grid $y1]um
    paint via1
}

# ==============================================================================
# Gate-contacted MOS rows
# ==============================================================================
# The generator contacts short gates at alternate ends. A poly bar across each
# run of fingers joins them at both ends, so every finger is fed from both
# ends. runs is a list of {first last} finger indices, and the metal1 pads of
# each run are joined at top and bottom.

proc mos_cell {type w l nf} {
    device sky130_fd_pr__${type}_01v8 [list w $w l $l nf $nf viagl 100 viagr 100]
}

proc finger_x {cx l nf k} {
    set pitch [dict get [mos_geometry 1 $l $nf] pitch]
    expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}
}

proc stripe_x {cx l nf i} {
    set pitch [dict get [mos_geometry 1 $l $nf] pitch]
    expr {$cx + ($i - $nf / 2.0) * $pitch}
}

proc gate_bars {cx cy w l nf runs} {
    set h [expr {$w / 2.0}]
    foreach run $runs {
        lassign $run first last
        set x0 [finger_x $cx $l $nf $first]
        set x1 [finger_x $cx $l $nf $last]
        foreach s {1 -1} {
            if {$l < 0.26 && $nf > 1} {
                set ya [expr {$cy + $s * ($h + 0.08)}]
                set yb [expr {$cy + $s * ($h + 0.23)}]
                rect poly [expr {$x0 - 0.075}] $ya [expr {$x1 + 0.075}] $yb
            }
            set y [expr {$cy + $s * ($h + 0.29)}]
            set pad [expr {$first == $last ? 0.18 : 0.145}]
            rect m1 [expr {$x0 - $pad}] [expr {$y - 0.13}] [expr {$x1 + $pad}] [expr {$y + 0.13}]
        }
    }
}

# Dummy finger k with its gate and both stripes joined, on the side s (1 top,
# -1 bottom) where the generator contacts its gate
proc dummy_tie {cx cy w l nf k s} {
    set xa [stripe_x $cx $l $nf $k]
    set xb [stripe_x $cx $l $nf [expr {$k + 1}]]
    set xf [finger_x $cx $l $nf $k]
    set h [expr {$w / 2.0}]
    rect m1 [expr {$xa - 0.115}] [expr {$cy + $s * ($h - 0.4)}] [expr {$xb + 0.115}] [expr {$cy + $s * $h}]
    set xo [expr {$k == 0 ? $xa : $xb}]
    rect m1 [expr {min($xo, $xf) - 0.145}] [expr {$cy + $s * ($h - 0.4)}] \
        [expr {max($xo, $xf) + 0.145}] [expr {$cy + $s * ($h + 0.42)}]
}

# Even stripes on the upper metal2 bar, odd ones on the lower; the outer
# stripes of dummies are left to dummy_tie.
proc two_bar_mos {type w l nf cx cy runs {skip {}}} {
    place [mos_cell $type $w $l $nf] $cx $cy 0
    gate_bars $cx $cy $w $l $nf $runs
    for {set i 0} {$i <= $nf} {incr i} {
        set x [stripe_x $cx $l $nf $i]
        if {$i in $skip} continue
        set s [expr {$i % 2 ? -1 : 1}]
        stripe_via $x [expr {$cy + $s * 0.5}] [expr {$cy + $s * ($w / 2.0 - 0.6)}]
    }
    set x0 [stripe_x $cx $l $nf 0]
    set x1 [stripe_x $cx $l $nf $nf]
    rect m2 [expr {$x0 - 0.2}] [expr {$cy + 0.4}] [expr {$x1 + 0.2}] [expr {$cy + $w / 2.0 - 0.5}]
    rect m2 [expr {$x0 - 0.2}] [expr {$cy - $w / 2.0 + 0.5}] [expr {$x1 + 0.2}] [expr {$cy - 0.4}]
}

# Separate via4 cuts over a rectangle, on a 1.6 um pitch
proc via4_array {x0 y0 x1 y1} {
    lassign [list [expr {min($x0, $x1)}] [expr {max($x0, $x1)}]] x0 x1
    lassign [list [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]] y0 y1
    set columns [expr {max(1, int(floor(($x1 - $x0 - 1.18) / 1.6)) + 1)}]
    set rows [expr {max(1, int(floor(($y1 - $y0 - 1.18) / 1.6)) + 1)}]
    set xs [expr {($x0 + $x1) / 2.0 - ($columns - 1) * 0.8}]
    set ys [expr {($y0 + $y1) / 2.0 - ($rows - 1) * 0.8}]
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            via4 [expr {$xs + $i * 1.6}] [expr {$ys + $j * 1.6}]
        }
    }
}

# Second gate contact of every finger of a short-gate pfet row. The generator
# contacts alternate fingers at alternate ends. A poly strip at each end, with
# a contact on every finger that lacks one there, feeds every finger from both
# ends, which quarters the resistance of its gate.
proc gate_contacts {cx cy w nf} {
    set h [expr {$w / 2.0}]
    set x0 [expr {[finger_x $cx 0.15 $nf 0] - 0.165}]
    set x1 [expr {[finger_x $cx 0.15 $nf [expr {$nf - 1}]] + 0.165}]
    foreach s {1 -1} {
        rect poly $x0 [expr {$cy + $s * ($h + 0.08)}] $x1 [expr {$cy + $s * ($h + 0.485)}]
        rect li $x0 [expr {$cy + $s * ($h + 0.235)}] $x1 [expr {$cy + $s * ($h + 0.405)}]
        rect m1 $x0 [expr {$cy + $s * ($h + 0.16)}] $x1 [expr {$cy + $s * ($h + 0.46)}]
        for {set k 0} {$k < $nf} {incr k} {
            # the generator contacts even fingers at the bottom, odd ones at the top
            if {($k % 2 == 0) == ($s < 0)} continue
            set x [finger_x $cx 0.15 $nf $k]
            set y [expr {$cy + $s * ($h + 0.32)}]
            centred $x $y 0.17
            paint pcontact
            centred $x $y 0.17
            paint viali
        }
    }
}
