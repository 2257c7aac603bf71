# ------------------------------------------------------------------------------
# vco_core.tcl: layout of the VCO core from the kit generators
# ------------------------------------------------------------------------------

# ==============================================================================
# Device sizes
# ==============================================================================
# MOS groups give the finger width, length and fingers of one device. Resistors
# give width, total length and series segments. Every extra segment adds a pair
# of contact heads that the schematic does not have (about 0.4 kohm at 0.69 um,
# 0.12 kohm at 2.85 um), so segments are kept near 50 um, the height of the row.
# MIMs give w, l and units.

#   variable              value    device
set pair_w                5.0    ;# XM1, XM2
set pair_l                0.15
set pair_fingers          12
set enable_w              5.0    ;# XMEN
set enable_l              0.15
set enable_fingers        12
set tail_w                5.0    ;# XMT
set tail_l                0.5
set tail_fingers          24
set varactor_w            3.0    ;# XVP, XVN
set varactor_l            0.15
set varactor_count        420
set varactor_row          140
set switch_w              5.0    ;# XS0, XS1A, XS1B
set switch_l              0.15
set switch_fingers        32
set follower_w            5.0    ;# XFP, XFN, XRP, XRN
set follower_l            0.5
set follower_fingers      4
set sink_w                1.0    ;# XBE, XBR
set sink_l                1.0
set sink_env_fingers      2
set sink_rep_fingers      10
set foot_w                2.5    ;# XSW, XSD
set foot_l                0.15
set foot_fingers          8
set inverter_w            0.5    ;# XI0N, XI1N
set inverter_l            0.15

set bias_res              {0.69   9.5   1}   ;# XRP, XRN
set bank_res              {0.35 100.0   2}   ;# XR0P to XR1BN, XU0 to XD1
set cm_res                {0.69  98.7   2}   ;# XCMP, XCMN
set r1_res                {2.85 191.9   4}   ;# XR1P, XR1N
set r2p_res               {2.85 156.8   3}   ;# XR2P
set r2n_res               {2.85 236.6   5}   ;# XR2N
set rd_res                {2.85  94.3   2}   ;# XRD
set r3n_res               {0.69 110.0   2}   ;# XR3N

set couple_mim            {30.0 30.0  3}     ;# XCP, XCN
set fixed_mim             { 8.9  8.9  1}     ;# XF1, XF2
set shunt_mim             {25.2 25.2  1}     ;# XFP, XFN
set bank_mim              {13.2 13.2  1}     ;# XB0P to XB1BN
set hold_mim              {22.0 22.0  1}     ;# XCH, XCR
set cm_mim                {15.0 15.0  1}     ;# XCCM
set filter_mim            {11.5 11.5  1}     ;# XCF

# ==============================================================================
# Drawing primitives
# ==============================================================================

set output [lindex $argv end]
if {![string match *.gds $output]} {set output build/layout/vco_core.gds}

proc grid {value} {format %.3f [expr {round($value * 200.0) / 200.0}]}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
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
        load vco_core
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

proc draw_risers {} {
    foreach entry $::risers {
        lassign $entry net x y side row
        set channel $::channel_of($row,$side)
        set target [track_y $channel $net]
        vertical $net $x $y $target 0.38
        via3 $x $target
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
            if {$u0 < $x1 + 0.3 && $x0 < $u1 + 0.3 && $v0 < $y1 + 0.3 && $y0 < $v1 + 0.3} {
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
        load vco_core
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
# Floorplan
# ==============================================================================
# The TP side is drawn left of x = 0 and the TN side mirrors it. Rows from the
# bottom: tail, pair, tank and detector devices, MIMs. Channels lie between.

load vco_core
box values 0 0 0 0

set gap 2.0
set row_base(tail) 0.0

# ------------------------------------------------------------------------------
# Tail
# ------------------------------------------------------------------------------

set geometry [mos_geometry $tail_w $tail_l [expr {$tail_fingers + 2}]]
set cy [expr {$row_base(tail) + [dict get $geometry ring_y] + 0.5}]
lassign [mos_block tail nfet $tail_w $tail_l 0 $cy 0 [list \
    {1 - VSS VSS} [list $tail_fingers VCTRL VSS TAIL] {1 - VSS VSS}] \
    {VSS up TAIL up VCTRL up ring {VSS up}}] bottom top
set row_top(tail) [expr {$top + 0.5}]

set nets_c0 {VSS 1.6 VCTRL 0.8 TAIL 1.6}
set row_base(pair) [channel c0 [expr {$row_top(tail) + 1.0}] $nets_c0]
set channel_of(tail,up) c0
set channel_of(pair,down) c0

# ------------------------------------------------------------------------------
# Pair and enable switch
# ------------------------------------------------------------------------------

set pair_geometry [mos_geometry $pair_w $pair_l [expr {$pair_fingers + 2}]]
set enable_geometry [mos_geometry $enable_w $enable_l $enable_fingers]
set ring_y [expr {max([dict get $pair_geometry ring_y], [dict get $enable_geometry ring_y])}]
set cy [expr {$row_base(pair) + $ring_y + 1.0}]
set x_pair [expr {([dict get $enable_geometry width] + [dict get $pair_geometry width]) / 2.0 + $gap}]

set pair_sides {TP up TN up SRC up ring {VSS up}}
foreach {x flip drain gate} [list -$x_pair 0 TP TN $x_pair 1 TN TP] {
    mos_block pair nfet $pair_w $pair_l $x $cy $flip [list \
        {1 - SRC SRC} [list $pair_fingers $gate SRC $drain] {1 - SRC SRC}] $pair_sides
}
mos_block pair nfet $enable_w $enable_l 0 $cy 0 [list \
    [list $enable_fingers EN TAIL SRC]] {TAIL down SRC up EN up ring {VSS up}}
set row_top(pair) [expr {$cy + $ring_y + 0.5}]

set nets_c1 {
    VSS 1.6 EN 0.8 SRC 1.6 TN 1.6 TP 1.6 NBIAS 0.8 ERRP 0.8 ERRN 0.8 VREF 0.8 B0 0.8 B1 0.8
    b0n 0.8 b1n 0.8
}
set row_base(tank) [channel c1 [expr {$row_top(pair) + 1.0}] $nets_c1]
set channel_of(pair,up) c1
set channel_of(tank,down) c1

# ------------------------------------------------------------------------------
# Tank and detector devices
# ------------------------------------------------------------------------------
# From the axis outward: followers and replicas, sinks and foot switches, the
# error network, bank switches, bank and bias resistors, bit dividers and
# inverters, and varactors.

set tank_base [expr {$row_base(tank) + 1.0}]
set tank_top $tank_base

proc tank {range} {
    set ::tank_top [expr {max($::tank_top, [lindex $range 1])}]
}

# Detector devices sit on the bottom of the row, next to the pair. The tank
# devices hang from its top, so that their risers to the MIM channel are short.
proc tank_y {half_height} {
    expr {$::tank_base + $half_height}
}

proc tank_y_top {half_height} {
    expr {$::tank_base + $::tank_height - $half_height}
}

if {$varactor_count % $varactor_row} {
    error "varactor count $varactor_count is not a multiple of the row $varactor_row"
}
set geometry [mos_geometry $varactor_w $varactor_l $varactor_row]
set varactor_rows [expr {$varactor_count / $varactor_row}]
set varactor_pitch [expr {2.0 * [dict get $geometry ring_y] + 0.53}]
set tank_height [expr {$varactor_rows * $varactor_pitch - 0.53}]
foreach spec [list $bias_res $bank_res $cm_res $r1_res $r2p_res $r2n_res $rd_res $r3n_res] {
    set tank_height [expr {max($tank_height, [res_height $spec])}]
}

# followers and replicas, common-centroid F R R F
set geometry [mos_geometry $follower_w $follower_l [expr {4 * $follower_fingers + 2}]]
tank [mos_block tank nfet $follower_w $follower_l 0 [tank_y [dict get $geometry ring_y]] 0 [list \
    {1 - VDD VDD} \
    [list $follower_fingers TP VDD VENV] [list $follower_fingers CM VDD VREP] \
    [list $follower_fingers CM VDD VREP] [list $follower_fingers TN VDD VENV] \
    {1 - VDD VDD}] {VDD up VENV up VREP up TP down TN down CM up ring {VSS up}}]
set x_edge [expr {[dict get $geometry width] / 2.0}]

# sinks E R R E, XBE split in halves around XBR
set half [expr {$sink_env_fingers / 2}]
if {$sink_env_fingers % 2 || $sink_rep_fingers % 2} {
    error "sink finger counts must be even"
}
set outer [expr {$half % 2 ? "VENV" : "VSS"}]
set sink_devices [list \
    [list 1 - $outer $outer] \
    [list $half NBIAS $outer [expr {$half % 2 ? "VSS" : "VENV"}]] \
    [list $sink_rep_fingers NBIAS VSS VREP] \
    [list $half NBIAS VSS VENV] \
    [list 1 - $outer $outer]]
set geometry [mos_geometry $sink_w $sink_l [expr {2 * $half + $sink_rep_fingers + 2}]]
set x_sink [expr {-($x_edge + $gap + [dict get $geometry width] / 2.0)}]
tank [mos_block tank nfet $sink_w $sink_l $x_sink [tank_y [dict get $geometry ring_y]] 0 \
    $sink_devices {VSS up VENV up VREP up NBIAS down ring {VSS up}}]
set x_left [expr {abs($x_sink) + [dict get $geometry width] / 2.0}]
set x_vss_left [expr {-($x_left + $gap / 2.0)}]

# foot switches S D D S, XSW split in halves around XSD
# Fingers of 2.5 um give each switch eight, which keeps the FOOT and DFOOT
# risers three stripes from the VSS risers and clear of the gate taps.
set half [expr {$foot_fingers / 2}]
if {$foot_fingers % 2 || $half % 2} {
    error "foot finger count must be a multiple of 4"
}
set geometry [mos_geometry $foot_w $foot_l [expr {2 * $foot_fingers}]]
set x_foot [expr {$x_edge + $gap + [dict get $geometry width] / 2.0}]
tank [mos_block tank nfet $foot_w $foot_l $x_foot [tank_y [dict get $geometry ring_y]] 0 [list \
    [list $half NBIAS VSS FOOT] [list $foot_fingers NBIAS VSS DFOOT] [list $half NBIAS VSS FOOT]] \
    {FOOT up DFOOT up VSS up NBIAS down ring {VSS up}}]
set x_right [expr {$x_foot + [dict get $geometry width] / 2.0}]
set x_vss_right [expr {$x_right + $gap / 2.0}]

# error network
# XR2P, XR2N and XRD share one array on the TP side, and XR3N sits on the TN
# side. XR1P with XR1N and the replica taps follow as mirrored pairs.
set members [list \
    [list $r2p_res ERRP FOOT  down up] \
    [list $r2n_res ERRN FOOT  down up] \
    [list $rd_res  VREP DFOOT up   up]]
set x [expr {$x_left + $gap + [array_width $members] / 2.0}]
tank [res_array tank -$x [tank_y [expr {$tank_height / 2.0}]] $members]
set x_left [expr {$x + [array_width $members] / 2.0}]

set x [expr {$x_right + $gap + [res_width $r3n_res] / 2.0}]
tank [res_block tank $r3n_res $x [tank_y [expr {[res_height $r3n_res] / 2.0}]] 1 \
    VREF ERRN down down]
set x_right [expr {$x + [res_width $r3n_res] / 2.0}]
set x_errn $x_right

foreach {spec left_a left_b right_a right_b side_a side_b} [list \
    $r1_res ERRP VENV ERRN VREP down up \
    $cm_res CM   TP   CM   TN   up   down] {
    set x [expr {max($x_left, $x_right) + $gap + [res_width $spec] / 2.0}]
    set cy [tank_y [expr {[res_height $spec] / 2.0}]]
    tank [res_block tank $spec -$x $cy 0 $left_a $left_b $side_a $side_b]
    tank [res_block tank $spec $x $cy 1 $right_a $right_b $side_a $side_b]
    set x_left [expr {$x + [res_width $spec] / 2.0}]
    set x_right $x_left
}
set x_edge $x_left

# bank switches, each split in mirrored halves
set fingers [expr {$switch_fingers / 2}]
set geometry [mos_geometry $switch_w $switch_l $fingers]
set x $x_edge
foreach {branch bit} {0 B0 1a B1 1b B1} {
    set x [expr {$x + $gap + [dict get $geometry width] / 2.0}]
    set sides [list s${branch}p up s${branch}n up $bit down ring {VSS up}]
    tank [mos_block tank nfet $switch_w $switch_l -$x [tank_y_top [dict get $geometry ring_y]] 0 \
        [list [list $fingers $bit s${branch}p s${branch}n]] $sides]
    tank [mos_block tank nfet $switch_w $switch_l $x [tank_y_top [dict get $geometry ring_y]] 1 \
        [list [list $fingers $bit s${branch}n s${branch}p]] $sides]
    set x [expr {$x + [dict get $geometry width] / 2.0}]
}

# bank and bias resistors
foreach {spec bias left right} [list \
    $bank_res b0n s0p s0n $bank_res b1n s1ap s1an $bank_res b1n s1bp s1bn $bias_res VSS gp gn] {
    set x [expr {$x + $gap + [res_width $spec] / 2.0}]
    set cy [tank_y_top [expr {[res_height $spec] / 2.0}]]
    tank [res_block tank $spec -$x $cy 0 $bias $left down up]
    tank [res_block tank $spec $x $cy 1 $bias $right down up]
    set x [expr {$x + [res_width $spec] / 2.0}]
}

# bit dividers and inverters, bit 0 on the TP side and bit 1 on the TN side
foreach {far side} {VDD up VSS up} {
    set x [expr {$x + $gap + [res_width $bank_res] / 2.0}]
    set cy [tank_y_top [expr {[res_height $bank_res] / 2.0}]]
    tank [res_block tank $bank_res -$x $cy 0 b0n $far down $side]
    tank [res_block tank $bank_res $x $cy 1 b1n $far down $side]
    set x [expr {$x + [res_width $bank_res] / 2.0}]
}
set geometry [mos_geometry $inverter_w $inverter_l 1]
set x [expr {$x + $gap + [dict get $geometry width] / 2.0}]
foreach {sign flip bit out} {-1 0 B0 b0n 1 1 B1 b1n} {
    tank [small_mos tank nfet $inverter_w $inverter_l [expr {$sign * $x}] \
        [tank_y [dict get $geometry ring_y]] $flip $bit VSS $out \
        [list $bit down VSS down $out down ring {VSS down}]]
}
set x [expr {$x + [dict get $geometry width] / 2.0}]

# varactors, rows whose wells touch
set geometry [mos_geometry $varactor_w $varactor_l $varactor_row]
set ring_y [dict get $geometry ring_y]
set x [expr {$x + $gap + [dict get $geometry width] / 2.0}]
for {set i 0} {$i < $varactor_rows} {incr i} {
    set cy [tank_y_top [expr {$ring_y + $i * $varactor_pitch}]]
    foreach {sign flip gate} {-1 0 gp 1 1 gn} {
        tank [mos_block tank pfet $varactor_w $varactor_l [expr {$sign * $x}] $cy $flip \
            [list [list $varactor_row $gate VTUNE VTUNE]] \
            [list VTUNE up $gate up ring {VDD up}]]
    }
}
set row_top(tank) [expr {$tank_top + 0.5}]

set nets_c2 {
    VSS 1.6 VDD 1.6 VTUNE 0.8 gp 1.4 gn 1.4 s0p 1.4 s0n 1.4 s1ap 1.4 s1an 1.4
    s1bp 1.4 s1bn 1.4 FOOT 0.8 DFOOT 0.8 VENV 1.4 VREP 1.4 CM 1.4 ERRN 1.4 TP 1.6 TN 1.6
}
set row_base(mim) [channel c2 [expr {$row_top(tank) + 1.0}] $nets_c2]
set channel_of(tank,up) c2

# ------------------------------------------------------------------------------
# MIMs
# ------------------------------------------------------------------------------
# From the axis outward: common-mode filter (left) and reference filter
# (right), fixed MIMs across the tank and to VSS, bank, hold MIMs, coupling
# MIMs.

proc mim_pair {spec x left right} {
    lassign $spec w l units
    set cy [expr {$::row_base(mim) + 1.0 + $l / 2.0 + 0.2}]
    foreach {sign nets} [list -1 $left 1 $right] {
        if {$nets eq ""} continue
        lassign $nets top bottom
        mim_unit $spec [expr {$sign * $x}] $cy $top $bottom c2 [expr {$sign > 0}]
    }
}

mim_pair $cm_mim [expr {[mim_pitch $cm_mim] / 2.0 + $gap}] {CM VSS} {}
mim_pair $filter_mim [expr {[mim_pitch $filter_mim] / 2.0 + $gap}] {} {ERRN VSS}
set x [expr {max([mim_pitch $cm_mim], [mim_pitch $filter_mim]) + $gap}]
foreach {spec left right} [list \
    $fixed_mim {TP TN} {TN TP} \
    $shunt_mim {TP VSS} {TN VSS} \
    $bank_mim {TP s0p} {TN s0n} \
    $bank_mim {TP s1ap} {TN s1an} \
    $bank_mim {TP s1bp} {TN s1bn} \
    $hold_mim {VENV VSS} {VREP VSS}] {
    set x [expr {$x + [mim_pitch $spec] / 2.0}]
    mim_pair $spec $x $left $right
    set x [expr {$x + [mim_pitch $spec] / 2.0}]
}
for {set i 0} {$i < [lindex $couple_mim 2]} {incr i} {
    set x [expr {$x + [mim_pitch $couple_mim] / 2.0}]
    mim_pair $couple_mim $x {TP gp} {TN gn}
    set x [expr {$x + [mim_pitch $couple_mim] / 2.0}]
}

# ------------------------------------------------------------------------------
# Links between channels
# ------------------------------------------------------------------------------
# Links run in the gaps beside the follower block, the sinks, the foot
# switches, the third error resistor and the pair.

set x_gap [expr {[dict get [mos_geometry $follower_w $follower_l [expr {4 * $follower_fingers + 2}]] width] / 2.0 + $gap / 2.0}]
link TP  -$x_gap c1 c2
link TN   $x_gap c1 c2
link ERRN [expr {$x_errn + $gap / 2.0}] c1 c2
set x_gap [expr {$x_pair + [dict get $pair_geometry width] / 2.0 + $gap}]
link VSS -$x_gap c0 c1
link VSS  $x_gap c0 c1
link VSS $x_vss_left c1 c2
link VSS $x_vss_right c1 c2

# ==============================================================================
# Wiring, ports and output
# ==============================================================================

draw_risers
check_verticals
draw_tracks

foreach {channel net} {
    c1 TP c1 TN c2 VTUNE c1 B0 c1 B1 c0 VCTRL c1 SRC c1 EN c1 VREF
    c1 ERRP c1 ERRN c1 NBIAS c2 VDD c1 VSS
} {
    port_label $channel $net
}

select top cell
file mkdir [file dirname $output]
gds write $output
puts "vco_core: [llength $devices] device cells, wrote $output"
quit -noprompt
