# ------------------------------------------------------------------------------
# vco_core.tcl: RF layout of the VCO core from the kit generators
# ------------------------------------------------------------------------------

set top vco_core
source [file join [file dirname [info script]] primitives.tcl]

set output [lindex $argv end]
if {![string match *.gds $output]} {set output build/layout/vco_core.gds}

# ==============================================================================
# Device sizes
# ==============================================================================
# MOS groups give finger width, length and fingers. Resistors give width,
# total length and series segments. MIMs give w, l and units.

#   variable              value    device
set pair_w                5.0    ;# XM1, XM2, six groups of two fingers each
set pair_groups           6
set enable_w              5.0    ;# XMEN
set enable_fingers        12
set tail_w                5.0    ;# XMT
set tail_l                0.5
set tail_fingers          24
set varactor_w            3.0    ;# XVP, XVN
set varactor_row          70
set varactor_rows         6
set switch_w              10.0   ;# XS0, XS1A, XS1B
set switch_fingers        16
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

set bias_res              {0.69  20.4   2}   ;# XRP, XRN
set bank_res              {0.35 100.0   3}   ;# XR0P to XR1BN, XU0 to XD1
set cm_res                {0.69  98.7   4}   ;# XCMP, XCMN
set r1_half_res           {2.85  95.95  2}   ;# XR1P, XR1N in two halves each
set r2p_res               {2.85 156.8   3}   ;# XR2P
set r2n_res               {2.85 236.6   5}   ;# XR2N
set rd_res                {2.85  94.3   2}   ;# XRD
set r3n_res               {0.69 110.0   3}   ;# XR3N

set couple_mim            {30.0 30.0  3}     ;# XCP, XCN
set fixed_mim             { 7.9  7.9  1}     ;# XF1, XF2
set shunt_mim             {25.2 25.2  1}     ;# XFP, XFN
set bank_mim              {13.2 13.2  1}     ;# XB0P to XB1BN
set hold_mim              {22.0 22.0  1}     ;# XCH, XCR
set cm_mim                {15.0 15.0  1}     ;# XCCM
set filter_mim            {11.5 11.5  1}     ;# XCF

# ==============================================================================
# Tank geometry
# ==============================================================================
# TP is drawn left of the axis x = 0 and TN mirrors it. Each side's MIMs stand
# in one column whose bottom plates face the axis, under a metal5 strap that
# runs from the coil pin on the top edge to the column's foot. The devices
# that join the two sides (varactors, pair, fixed MIMs, bank switches) sit in the gap
# between the columns, so each branch closes across the axis where it stands.

set gap        18.8      ;# axis to the columns' bottom plates
set strap_edge 0.8       ;# axis to each strap, half the metal5 spacing
set outer      [expr {$gap + [lindex $couple_mim 0] + 1.86 + 1.2}]

# metal4 lanes down the gap to the channel under the tank
set lanes {
    s1bp -4.4 s1ap -3.6 s0p -2.8 B1 -2.0 VCTRL -1.2 SRC -0.4
    EN 0.4 VSS 1.2 B0 2.0 s0n 2.8 s1an 3.6 s1bn 4.4
}

proc lane {net} {dict get $::lanes $net}

# A MIM unit in a column, left (TP) or right (TN), with its top plate strapped
# to metal5 and its bottom plate left on metal3 facing the axis.
proc column_mim {spec sign cy} {
    lassign $spec w l
    set cx [expr {$sign * ($::gap + $w / 2.0 + 0.93)}]
    place [device sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]] $cx $cy [expr {$sign > 0}]
    set inner [expr {$w / 2.0 - 1.425}]
    set outer [expr {$w / 2.0 + 0.035}]
    set ya [expr {$cy - $l / 2.0 + 0.7}]
    set yb [expr {$cy + $l / 2.0 - 0.7}]
    if {$sign < 0} {
        via4_array [expr {$cx - $outer}] $ya [expr {$cx + $inner}] $yb
    } else {
        via4_array [expr {$cx - $inner}] $ya [expr {$cx + $outer}] $yb
    }
}

# Lane from a point down to the channel under the tank
proc lane_down {net y} {
    set x [lane $net]
    centred $x $y 0.5
    paint m3
    via_stack $x $y 3 4
    rect m4 [expr {$x - 0.2}] $::lane_foot [expr {$x + 0.2}] $y
    via3 $x $::lane_foot
    riser $net $x $::lane_foot down rf
}

# ==============================================================================
# Floorplan
# ==============================================================================
# From the bottom: MIMs of the detector, error network, detector devices, bank
# and bias resistors, then the tank. Channels of metal4 tracks lie between.

load vco_core
box values 0 0 0 0
set spacing 2.0

# ------------------------------------------------------------------------------
# Detector MIMs
# ------------------------------------------------------------------------------

set mim_row_base 0.0
set mim_cy [expr {$mim_row_base + [lindex $hold_mim 1] / 2.0 + 0.5}]
set mim_row_top [expr {$mim_cy + [lindex $hold_mim 1] / 2.0 + 1.0}]

# ------------------------------------------------------------------------------
# Error network
# ------------------------------------------------------------------------------
# XR1P and XR1N are split in halves placed about the array's centre, so the
# pair that sets most of the amplitude mismatch shares one centroid.

set members [list \
    [list $r1_half_res VENV  r1p   up up] \
    [list $r1_half_res VREP  r1n   up up] \
    [list $r2p_res     ERRP  FOOT  up up] \
    [list $rd_res      VREP  DFOOT up up] \
    [list $r2n_res     ERRN  FOOT  up up] \
    [list $r1_half_res r1n   ERRN  up up] \
    [list $r1_half_res r1p   ERRP  up up]]
set error_height [res_height $r2p_res]
set error_cy [expr {$mim_row_top + $spacing + $error_height / 2.0}]
set error_width [array_width $members]
set x_error [expr {-$outer + $error_width / 2.0 + 1.95}]
res_array error $x_error $error_cy $members
set x [expr {$x_error + $error_width / 2.0 + $spacing + 1.0 + [res_width $r3n_res] / 2.0}]
res_block error $r3n_res $x [expr {$error_cy - $error_height / 2.0 + [res_height $r3n_res] / 2.0}] 0 \
    VREF ERRN up up
set error_top [expr {$error_cy + $error_height / 2.0}]

set nets_d {
    r1p 0.6 r1n 0.6 ERRP 0.6 ERRN 1.2 VREF 0.6 CM 1.2 FOOT 0.6 DFOOT 0.6 VREP 1.2
    VENV 1.2 VSS 1.2
}
set channel_of(error,up) cd
set channel_of(error,down) cd
set channel_of(detector,down) cd
set detector_base [channel cd [expr {$error_top + 1.0}] $nets_d]

# detector MIMs, strapped up to the same channel over the error network
set x [expr {-$outer + 1.0}]
foreach {spec nets} [list $hold_mim {VENV VSS} $hold_mim {VREP VSS} $cm_mim {CM VSS} \
                         $filter_mim {ERRN VSS}] {
    set x [expr {$x + [mim_pitch $spec] / 2.0}]
    lassign $nets top_net bottom_net
    mim_unit $spec $x [expr {$mim_row_base + [lindex $spec 1] / 2.0 + 0.5}] $top_net $bottom_net cd 0
    set x [expr {$x + [mim_pitch $spec] / 2.0}]
}

# ------------------------------------------------------------------------------
# Detector devices
# ------------------------------------------------------------------------------
# From left to right: CM resistor of TP, sinks, followers and replicas in
# common centroid, foot switches, CM resistor of TN.

set detector_height [res_height $cm_res]
set detector_cy [expr {$detector_base + 1.0 + $detector_height / 2.0}]

set geometry [mos_geometry $follower_w $follower_l [expr {4 * $follower_fingers + 2}]]
mos_block detector nfet $follower_w $follower_l 0 $detector_cy 0 [list \
    {1 - VDD VDD} \
    [list $follower_fingers TP VDD VENV] [list $follower_fingers CM VDD VREP] \
    [list $follower_fingers CM VDD VREP] [list $follower_fingers TN VDD VENV] \
    {1 - VDD VDD}] {VDD up VENV down VREP down TP up TN up CM down ring {VSS up}}
set x_left [expr {-[dict get $geometry width] / 2.0}]
set x_right [expr {[dict get $geometry width] / 2.0}]

# sinks E R R E, XBE split in halves around XBR
set half [expr {$sink_env_fingers / 2}]
set outer_net [expr {$half % 2 ? "VENV" : "VSS"}]
set sink_devices [list \
    [list 1 - $outer_net $outer_net] \
    [list $half NBIAS $outer_net [expr {$half % 2 ? "VSS" : "VENV"}]] \
    [list $sink_rep_fingers NBIAS VSS VREP] \
    [list $half NBIAS VSS VENV] \
    [list 1 - $outer_net $outer_net]]
set geometry [mos_geometry $sink_w $sink_l [expr {2 * $half + $sink_rep_fingers + 2}]]
set x [expr {$x_left - $spacing - [dict get $geometry width] / 2.0}]
mos_block detector nfet $sink_w $sink_l $x $detector_cy 0 $sink_devices \
    {VSS down VENV down VREP down NBIAS up ring {VSS down}}
set x_left [expr {$x - [dict get $geometry width] / 2.0}]

# foot switches S D D S, XSW split in halves around XSD
set half [expr {$foot_fingers / 2}]
set geometry [mos_geometry $foot_w $foot_l [expr {2 * $foot_fingers}]]
set x [expr {$x_right + $spacing + [dict get $geometry width] / 2.0}]
mos_block detector nfet $foot_w $foot_l $x $detector_cy 0 [list \
    [list $half NBIAS VSS FOOT] [list $foot_fingers NBIAS VSS DFOOT] [list $half NBIAS VSS FOOT]] \
    {FOOT down DFOOT down VSS down NBIAS up ring {VSS down}}
set x_right [expr {$x + [dict get $geometry width] / 2.0}]

# common-mode resistors, mirrored
set x [expr {max(-$x_left, $x_right) + $spacing + [res_width $cm_res] / 2.0}]
res_block detector $cm_res -$x $detector_cy 0 CM TP down up
res_block detector $cm_res $x $detector_cy 1 CM TN down up
set detector_top [expr {$detector_cy + $detector_height / 2.0}]

set nets_c {NBIAS 0.6 TP 0.8 TN 0.8 VDD 1.0 VSS 1.0}
set channel_of(detector,up) cc
set channel_of(bank,down) cc
set bank_base [channel cc [expr {$detector_top + 1.0}] $nets_c]

# ------------------------------------------------------------------------------
# Bank and bias resistors
# ------------------------------------------------------------------------------
# Branch resistors of each switch node, the bit dividers and inverters, and
# the varactor gate resistors, all strapped up to the channel under the tank.

set bank_height [res_height $bank_res]
set bank_cy [expr {$bank_base + 1.0 + $bank_height / 2.0}]
set geometry [mos_geometry $inverter_w $inverter_l 1]
set bank_width [expr {2 * [res_width $bias_res] + 10 * [res_width $bank_res] \
    + 2 * [dict get $geometry width] + 13 * 0.4 + 12.0}]
set x [expr {-$bank_width / 2.0}]
set bank_centres {}

# resistors side by side from x, each {spec end_a end_b}
proc bank_resistors {x resistors} {
    foreach {spec a b} $resistors {
        set x [expr {$x + [res_width $spec] / 2.0}]
        res_block bank $spec $x $::bank_cy 0 $a $b up up
        lappend ::bank_centres $x
        set x [expr {$x + [res_width $spec] / 2.0 + 0.4}]
    }
    return $x
}

set x [bank_resistors $x [list \
    $bias_res gp VSS $bank_res s1bp b1n $bank_res s1ap b1n $bank_res s0p b0n \
    $bank_res VDD b0n $bank_res VSS b0n]]
set x [expr {$x + [dict get $geometry width] / 2.0}]
small_mos bank nfet $inverter_w $inverter_l $x $bank_cy 0 B0 VSS b0n \
    {B0 up VSS up b0n up ring {VSS up}}
set x [expr {$x + [dict get $geometry width] / 2.0 + 12.0}]
set x [expr {$x + [dict get $geometry width] / 2.0}]
small_mos bank nfet $inverter_w $inverter_l $x $bank_cy 0 B1 VSS b1n \
    {B1 up VSS up b1n up ring {VSS up}}
set x [expr {$x + [dict get $geometry width] / 2.0 + 0.4}]
bank_resistors $x [list \
    $bank_res b1n VDD $bank_res b1n VSS $bank_res b0n s0n $bank_res b1n s1an \
    $bank_res b1n s1bn $bias_res VSS gn]
set bank_top [expr {$bank_cy + $bank_height / 2.0}]

set nets_b {
    gp 0.6 gn 0.6 TP 0.8 TN 0.8 B0 0.6 B1 0.6 b0n 0.6 b1n 0.6 s0p 0.6 s0n 0.6
    s1ap 0.6 s1an 0.6 s1bp 0.6 s1bn 0.6 SRC 0.8 EN 0.6 VCTRL 0.6 VDD 1.0 VSS 1.0
}
set channel_of(bank,up) cb
set channel_of(rf,down) cb
set rf_base [expr {[channel cb [expr {$bank_top + 1.0}] $nets_b] + 1.0}]
set lane_foot [expr {$rf_base - 0.6}]

# ==============================================================================
# Tank
# ==============================================================================

# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------
# From the foot: the three bank MIMs, the coupling MIMs, room for the fixed
# MIMs in the gap, and the shunt MIMs next to the pins. The bottom plates of
# the coupling MIMs are one sheet per side, and those of the shunt MIMs one
# sheet across the gap.

set y $rf_base
set bank_y {}
foreach bit {0 1a 1b} {
    set y [expr {$y + 1.0 + [lindex $bank_mim 1] / 2.0 + 0.2}]
    foreach sign {-1 1} {column_mim $bank_mim $sign $y}
    lappend bank_y $bit $y
    set y [expr {$y + [lindex $bank_mim 1] / 2.0 + 0.2 + 0.6}]
}

set couple_y {}
for {set i 0} {$i < [lindex $couple_mim 2]} {incr i} {
    set y [expr {$y + 1.0 + [lindex $couple_mim 1] / 2.0 + 0.2}]
    foreach sign {-1 1} {column_mim $couple_mim $sign $y}
    lappend couple_y $y
    set y [expr {$y + [lindex $couple_mim 1] / 2.0 + 0.2 + 0.6}]
}
set x_plate [expr {$gap + [lindex $couple_mim 0] + 1.86}]
set couple_bottom [expr {[lindex $couple_y 0] - [lindex $couple_mim 1] / 2.0 - 0.2}]
set couple_top [expr {[lindex $couple_y end] + [lindex $couple_mim 1] / 2.0 + 0.2}]
foreach sign {-1 1} {
    rect m3 [expr {$sign * $gap}] $couple_bottom [expr {$sign * $x_plate}] $couple_top
}

set fixed_cy [expr {$couple_top + 1.0 + [lindex $fixed_mim 1] / 2.0 + 0.2}]
set y [expr {$fixed_cy + [lindex $fixed_mim 1] / 2.0 + 0.2}]

set shunt_cy [expr {$y + 1.6 + [lindex $shunt_mim 1] / 2.0 + 0.2}]
foreach sign {-1 1} {column_mim $shunt_mim $sign $shunt_cy}
set half [expr {[lindex $shunt_mim 1] / 2.0 - 0.4}]
rect m3 -$gap [expr {$shunt_cy - $half}] $gap [expr {$shunt_cy + $half}]
set rf_top [expr {$shunt_cy + [lindex $shunt_mim 1] / 2.0 + 1.2}]

# top plates of each column joined on metal4 under the strap
set plates [list]
foreach {bit y} $bank_y {lappend plates [list [lindex $bank_mim 0] [lindex $bank_mim 1] $y]}
foreach y $couple_y {lappend plates [list [lindex $couple_mim 0] [lindex $couple_mim 1] $y]}
lappend plates [list [lindex $shunt_mim 0] [lindex $shunt_mim 1] $shunt_cy]
for {set i 1} {$i < [llength $plates]} {incr i} {
    lassign [lindex $plates [expr {$i - 1}]] w1 l1 y1
    lassign [lindex $plates $i] w2 l2 y2
    set inner [expr {$gap + 1.855}]
    set outer_edge [expr {$gap + min($w1, $w2) + 1.465}]
    foreach sign {-1 1} {
        rect m4 [expr {$sign * $inner}] [expr {$y1 + $l1 / 2.0 - 0.3}] \
            [expr {$sign * $outer_edge}] [expr {$y2 - $l2 / 2.0 + 0.3}]
    }
}

# The shunt sheet carries only common mode to VSS, on metal2 under the plates.
foreach sign {-1 1} {
    set x [expr {$sign * ($gap + 0.9)}]
    via_area 2 [expr {$x - 0.4}] [expr {$shunt_cy - 3.0}] [expr {$x + 0.4}] [expr {$shunt_cy + 3.0}]
    rect m2 [expr {$x - 0.5}] [expr {$rf_base - 1.0}] [expr {$x + 0.5}] [expr {$shunt_cy + 3.0}]
    via2 $x [expr {$rf_base - 0.8}]
    riser VSS $x [expr {$rf_base - 0.8}] down rf
}

# straps
rect m5 -$outer $rf_base -$strap_edge $rf_top
rect m5 $strap_edge $rf_base $outer $rf_top

# varactor gate resistors' feed, down the outer edge
foreach {sign net} {-1 gp 1 gn} {
    set x [expr {$sign * ($outer - 0.6)}]
    rect m3 [expr {$sign * $x_plate}] $couple_bottom [expr {$sign * $outer}] $couple_top
    riser $net $x [expr {$couple_bottom + 1.5}] down rf
}

# ------------------------------------------------------------------------------
# Varactors
# ------------------------------------------------------------------------------
# Rows of XVP (gp) and XVN (gn) alternate in the gap beside the coupling MIMs.
# Adjacent rows overlap on one n-well ring tap on VDD, so the well current of
# one side closes into the other through that tap, and their VTUNE bars are tied
# by metal3 spines. Each row's gates are fed at both ends of every finger and
# strapped on metal4 to its own side's bottom plate.

set cell [device sky130_fd_pr__pfet_01v8 [list w $varactor_w l 0.15 nf $varactor_row \
    viagt 100 viagb 100]]
set geometry [mos_geometry $varactor_w 0.15 $varactor_row]
set ring_x [dict get $geometry ring_x]
set varactor_y {}
set vy [expr {$couple_top - 3.2}]
for {set i 0} {$i < 2 * $varactor_rows} {incr i} {
    set cy [expr {$vy - $i * 4.66}]
    lappend varactor_y $cy
    set sign [expr {$i % 2 ? 1 : -1}]
    place $cell 0 $cy 0
    gate_bars 0 $cy $varactor_w 0.15 $varactor_row [list [list 0 [expr {$varactor_row - 1}]]]
    gate_contacts 0 $cy $varactor_w $varactor_row
    for {set k 0} {$k <= $varactor_row} {incr k} {
        stripe_via [stripe_x 0 0.15 $varactor_row $k] [expr {$cy - 0.9}] [expr {$cy + 0.9}]
    }
    set xe [expr {[stripe_x 0 0.15 $varactor_row $varactor_row] + 0.2}]
    rect m2 -$xe [expr {$cy - 1.0}] $xe [expr {$cy + 1.0}]
    foreach s {1 -1} {
        set y [expr {$cy + $s * 1.79}]
        for {set k 2} {$k < $varactor_row} {incr k 5} {
            set x [finger_x 0 0.15 $varactor_row $k]
            via_area 1 [expr {$x - 0.4}] [expr {$y - 0.13}] [expr {$x + 0.4}] [expr {$y + 0.13}]
            via_area 2 [expr {$x - 0.4}] [expr {$y - 0.14}] [expr {$x + 0.4}] [expr {$y + 0.14}]
            rect m3 [expr {$x - 0.45}] [expr {$y - 0.25}] [expr {$x + 0.45}] [expr {$y + 0.25}]
            via_area 3 [expr {$x - 0.4}] [expr {$y - 0.16}] [expr {$x + 0.4}] [expr {$y + 0.16}]
        }
    }
    set xa [expr {$sign > 0 ? -$xe : -($gap - 0.45)}]
    set xb [expr {$sign > 0 ? ($gap - 0.45) : $xe}]
    rect m4 $xa [expr {$cy - 2.12}] $xb [expr {$cy + 2.12}]
    set xi [expr {$sign * ($gap - 3.4)}]
    set xo [expr {$sign * ($gap - 0.7)}]
    via_area 3 $xi [expr {$cy - 1.9}] $xo [expr {$cy + 1.9}]
    rect m3 $xi [expr {$cy - 1.95}] [expr {$sign * ($gap + 0.5)}] [expr {$cy + 1.95}]
}
set array_top [expr {[lindex $varactor_y 0] + 2.5}]
set array_bottom [expr {[lindex $varactor_y end] - 2.5}]

# VTUNE spines between finger stacks, up to the pin
for {set k 5} {$k < $varactor_row - 5} {incr k 5} {
    set x [stripe_x 0 0.15 $varactor_row $k]
    rect m3 [expr {$x - 0.35}] [expr {[lindex $varactor_y end] - 1.0}] [expr {$x + 0.35}] [expr {[lindex $varactor_y 0] + 1.0}]
    foreach cy $varactor_y {
        via_area 2 [expr {$x - 0.35}] [expr {$cy - 0.9}] [expr {$x + 0.35}] [expr {$cy + 0.9}]
    }
}
rect m2 -0.3 [lindex $varactor_y 0] 0.3 $rf_top

# Well ring sides down to the channel. They drop over the middle strip of a
# bank resistor, where no riser of that row rises, clear of the shunt's VSS.
set x_vdd [expr {$ring_x}]
foreach sign {-1 1} {
    set x [expr {$sign * $x_vdd}]
    set drop {}
    foreach centre $bank_centres {
        if {$sign * $centre < 0 || abs(abs($centre) - ($gap + 0.9)) < 1.5} continue
        if {$drop eq "" || abs($centre - $x) < abs($drop - $x)} {set drop $centre}
    }
    rect m1 [expr {$x - 0.2}] [expr {$rf_base - 1.0}] [expr {$x + 0.2}] $array_top
    rect m1 [expr {min($x, $drop) - 0.2}] [expr {$rf_base - 1.0}] [expr {max($x, $drop) + 0.2}] [expr {$rf_base - 0.6}]
    via_stack $drop [expr {$rf_base - 0.8}] 1 3
    riser VDD $drop [expr {$rf_base - 0.8}] down rf
}

# ------------------------------------------------------------------------------
# Fixed MIMs across the tank
# ------------------------------------------------------------------------------
# XF1 (TP over TN) and XF2 (TN over TP) stand side by side in the gap under
# both straps, their bottom plates lifted to the far strap at staggered heights.

foreach {sign shift} {-1 1.7 1 -1.7} {
    lassign $fixed_mim w l
    set cx [expr {$sign * 8.0}]
    set cy $fixed_cy
    place [device sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]] $cx $cy [expr {$sign > 0}]
    set near [expr {$cx - $sign * ($w / 2.0 - 1.425)}]
    set far [expr {$cx + $sign * ($w / 2.0 + 0.035)}]
    via4_array $far [expr {$cy - $l / 2.0 + 0.7}] $near [expr {$cy + $l / 2.0 - 0.7}]
    set xa [expr {$cx - $sign * ($w / 2.0 + 0.43)}]
    set xb [expr {-$sign * 2.3}]
    set ya [expr {$cy + $shift - 0.7}]
    set yb [expr {$cy + $shift + 0.7}]
    rect m4 $xa $ya $xb $yb
    via4_array [expr {-$sign * 1.12}] $ya $xb $yb
}

# ------------------------------------------------------------------------------
# Cross-coupled pair
# ------------------------------------------------------------------------------
# Twelve groups of two fingers, XM1 (A, gate TN) and XM2 (B, gate TP) in the
# order ABBA ABBA ABBA, between dummies on SRC. Stripes alternate SRC and
# drain. TP drains are joined on metal2 and TN drains on metal3, each group's
# gate on the side of its own net, and both sides rise to their straps at the
# block's ends.

set nf [expr {4 * $pair_groups + 2}]
set pair_cy [expr {$array_bottom - 4.2}]
set cy $pair_cy
place [mos_cell nfet $pair_w 0.15 $nf] 0 $cy 0
set order {}
for {set i 0} {$i < $pair_groups / 2} {incr i} {lappend order A B B A}
set runs {{0 0}}
for {set g 0} {$g < 2 * $pair_groups} {incr g} {lappend runs [list [expr {1 + 2 * $g}] [expr {2 + 2 * $g}]]}
lappend runs [list [expr {$nf - 1}] [expr {$nf - 1}]]
gate_bars 0 $cy $pair_w 0.15 $nf $runs

set h [expr {$pair_w / 2.0}]
for {set i 1} {$i < $nf} {incr i 2} {
    stripe_via [stripe_x 0 0.15 $nf $i] [expr {$cy - 1.8}] [expr {$cy - 1.0}]
}
set xl [expr {[stripe_x 0 0.15 $nf 0] - 1.9}]
set xr [expr {-$xl}]
rect m2 [stripe_x 0 0.15 $nf 0] [expr {$cy - 1.9}] [stripe_x 0 0.15 $nf $nf] [expr {$cy - 0.9}]
set first_tn {}
foreach group $order g [lsearch -all $order *] {
    set xd [stripe_x 0 0.15 $nf [expr {2 + 2 * $g}]]
    set xg [finger_x 0 0.15 $nf [expr {1 + 2 * $g}]]
    if {$group eq "A"} {
        stripe_via $xd [expr {$cy + 1.2}] [expr {$cy + 2.0}]
        via1 [expr {$xd}] [expr {$cy + $h + 0.29}]
    } else {
        if {$first_tn eq ""} {set first_tn $xd}
        box values [grid [expr {$xd - 0.13}]]um [grid [expr {$cy - 0.1}]]um \
            [grid [expr {$xd + 0.13}]]um [grid [expr {$cy + 0.5}]]um
        sky130::via1_draw
        box values [grid [expr {$xd - 0.14}]]um [grid [expr {$cy - 0.1}]]um \
            [grid [expr {$xd + 0.14}]]um [grid [expr {$cy + 0.5}]]um
        sky130::via2_draw
        via1 [expr {$xd}] [expr {$cy - $h - 0.29}]
    }
}

# TP: drains on metal2, gate bar below, joined at the left end
rect m2 $xl [expr {$cy + 1.1}] [stripe_x 0 0.15 $nf [expr {$nf - 2}]] [expr {$cy + 2.1}]
rect m2 [expr {$xl}] [expr {$cy - $h - 0.47}] [expr {-$xl - 0.9}] [expr {$cy - $h - 0.11}]
rect m2 [expr {$xl - 0.3}] [expr {$cy - $h - 0.47}] [expr {$xl + 0.3}] [expr {$cy + 2.1}]
# TN: drains on metal3, gate bar above, joined at the right end
rect m3 [expr {$first_tn - 0.2}] [expr {$cy - 0.2}] [expr {$xr + 0.3}] [expr {$cy + 0.6}]
rect m2 [expr {-$xr + 0.9}] [expr {$cy + $h + 0.11}] [expr {$xr}] [expr {$cy + $h + 0.47}]
rect m2 [expr {$xr - 0.3}] [expr {$cy - 0.2}] [expr {$xr + 0.3}] [expr {$cy + $h + 0.47}]
via_area 2 [expr {$xr - 0.3}] [expr {$cy - 0.15}] [expr {$xr + 0.3}] [expr {$cy + 0.55}]

foreach {sign x} [list -1 $xl 1 $xr] {
    set xs [expr {$x + $sign * 0.3}]
    via_area 2 [expr {min($x, $xs) - 0.3}] [expr {$cy + 1.1}] [expr {max($x, $xs)}] [expr {$cy + 2.1}]
    via_area 3 [expr {min($x, $x + $sign * 2.6) - 0.3}] [expr {$cy - 0.2}] \
        [expr {max($x, $x + $sign * 2.6) + 0.3}] [expr {$cy + 2.1}]
    set xa [expr {$x + $sign * 0.9}]
    set xb [expr {$x + $sign * 2.9}]
    via4_array $xa [expr {$cy - 0.2}] $xb [expr {$cy + 2.1}]
}

dummy_tie 0 $cy $pair_w 0.15 $nf 0 -1
dummy_tie 0 $cy $pair_w 0.15 $nf [expr {$nf - 1}] 1

# SRC down to the enable switch
set enable_cy [expr {$pair_cy - 10.0}]
foreach x {-2.4 2.4} {
    via_area 2 [expr {$x - 0.3}] [expr {$pair_cy - 1.85}] [expr {$x + 0.3}] [expr {$pair_cy - 0.95}]
    rect m3 [expr {$x - 0.3}] [expr {$enable_cy + 1.0}] [expr {$x + 0.3}] [expr {$pair_cy - 0.95}]
    via_area 2 [expr {$x - 0.3}] [expr {$enable_cy + 1.05}] [expr {$x + 0.3}] [expr {$enable_cy + 1.95}]
}
set x [lane SRC]
via_area 2 [expr {$x - 0.3}] [expr {$pair_cy - 1.85}] [expr {$x + 0.3}] [expr {$pair_cy - 0.95}]
lane_down SRC [expr {$pair_cy - 1.4}]

# ------------------------------------------------------------------------------
# Enable switch and tail
# ------------------------------------------------------------------------------

set cy $enable_cy
two_bar_mos nfet $enable_w 0.15 $enable_fingers 0 $cy [list [list 0 [expr {$enable_fingers - 1}]]]
via_stack [lane EN] [expr {$cy - $enable_w / 2.0 - 0.29}] 1 3
lane_down EN [expr {$cy - $enable_w / 2.0 - 0.29}]

set tail_cy [expr {$enable_cy - 10.0}]
set nf [expr {$tail_fingers + 2}]
set cy $tail_cy
two_bar_mos nfet $tail_w $tail_l $nf 0 $cy [list {0 0} [list 1 $tail_fingers] [list [expr {$nf - 1}] [expr {$nf - 1}]]] [list 0 $nf]
foreach x {-2.0 2.0} {
    via_area 2 [expr {$x - 0.3}] [expr {$enable_cy - 1.95}] [expr {$x + 0.3}] [expr {$enable_cy - 1.05}]
    rect m3 [expr {$x - 0.3}] [expr {$tail_cy + 1.0}] [expr {$x + 0.3}] [expr {$enable_cy - 1.0}]
    via_area 2 [expr {$x - 0.3}] [expr {$tail_cy + 1.05}] [expr {$x + 0.3}] [expr {$tail_cy + 1.95}]
}
dummy_tie 0 $cy $tail_w $tail_l $nf 0 -1
dummy_tie 0 $cy $tail_w $tail_l $nf [expr {$nf - 1}] -1
via_stack [lane VCTRL] [expr {$cy - $tail_w / 2.0 - 0.29}] 1 3
lane_down VCTRL [expr {$cy - $tail_w / 2.0 - 0.29}]
via_area 2 [expr {[lane VSS] - 0.3}] [expr {$cy - 1.95}] [expr {[lane VSS] + 0.3}] [expr {$cy - 1.05}]
lane_down VSS [expr {$cy - 1.5}]

# ------------------------------------------------------------------------------
# Bank switches
# ------------------------------------------------------------------------------
# Each switch stands between its two bank MIMs, even stripes on the TP side's
# node and odd stripes on the TN side's, each bar reaching its own plate.

foreach {bit y} $bank_y {
    set gate [expr {$bit eq "0" ? "B0" : "B1"}]
    set p s${bit}p
    set n s${bit}n
    two_bar_mos nfet $switch_w 0.15 $switch_fingers 0 $y [list [list 0 [expr {$switch_fingers - 1}]]]
    set xe [expr {[stripe_x 0 0.15 $switch_fingers $switch_fingers] + 0.2}]
    set h [expr {$switch_w / 2.0}]
    foreach sign {-1 1} {
        set ya [expr {$sign < 0 ? $y + 0.4 : $y - $h + 0.5}]
        set yb [expr {$sign < 0 ? $y + $h - 0.5 : $y - 0.4}]
        set xa [expr {$sign * ($xe - 0.2)}]
        set xb [expr {$sign * ($gap - 0.8)}]
        rect m2 $xa $ya $xb $yb
        via_area 2 [expr {$sign * ($xe + 0.7)}] [expr {$ya + 0.05}] $xb [expr {$yb - 0.05}]
        rect m3 [expr {$sign * ($xe + 0.6)}] [expr {$y - $h}] [expr {$sign * ($gap + 0.5)}] [expr {$y + $h}]
    }
    foreach {net level} [list $p 1.5 $n -1.5] {
        set x [lane $net]
        via_area 2 [expr {$x - 0.3}] [expr {$y + $level - 0.45}] [expr {$x + 0.3}] [expr {$y + $level + 0.45}]
        lane_down $net [expr {$y + $level}]
    }
    via_stack [lane $gate] [expr {$y - $switch_w / 2.0 - 0.29}] 1 4
    if {$bit ne "1a"} {
        lane_down $gate [expr {$y - $switch_w / 2.0 - 0.29}]
    }
}

# ------------------------------------------------------------------------------
# Taps of the tank nets for the detector
# ------------------------------------------------------------------------------

set x_tap [expr {$outer - 4.1}]
foreach {sign net} {-1 TP 1 TN} {
    set x [expr {$sign * $x_tap}]
    via_stack $x [expr {$rf_base + 2.0}] 3 5
    riser $net $x [expr {$rf_base + 2.0}] down rf
}

# ==============================================================================
# Links, wiring, ports and output
# ==============================================================================

set x_tap [expr {$outer - 4.1}]
foreach {net x} [list TP -$x_tap TN $x_tap VSS [expr {5.1 - $outer}] VDD [expr {$outer - 3.0}]] {
    link $net $x cc cb
}
link VSS [expr {$outer - 1.0}] cd cc

draw_risers
check_verticals
draw_tracks

foreach {channel net} {
    cb B0 cb B1 cb VDD cb VSS cb SRC cb EN cb VCTRL cd VREF cd ERRP cd ERRN cc NBIAS
} {
    port_label $channel $net
}
foreach {net x layer} [list TP [expr {-$outer / 2.0}] metal5 TN [expr {$outer / 2.0}] metal5 VTUNE 0 metal2] {
    centred $x [expr {$rf_top - 0.5}] 0.3
    label $net c $layer
    port make
}

# strap geometry for layout/route_inductance.tcl
set straps_file [open [file rootname $output].straps w]
puts $straps_file "strap [expr {$outer - $strap_edge}] [expr {2.0 * $strap_edge + $outer - $strap_edge}] $rf_top"
puts $straps_file "branch shunt $shunt_cy"
puts $straps_file "branch fixed $fixed_cy"
foreach y $couple_y {puts $straps_file "branch couple $y"}
foreach {bit y} $bank_y {puts $straps_file "branch bank $y"}
puts $straps_file "branch pair $pair_cy"
close $straps_file

select top cell
file mkdir [file dirname $output]
gds write $output
puts "vco_core: [llength $devices] device cells, wrote $output"
quit -noprompt
