# kird_dec: layout of the decision stage, placed from the kit's device generators

# Finger cells
#   cell           generator                     w     l     gate contact
set finger_table {
    tail_unit      sky130_fd_pr__pfet_01v8       2     4     bottom
    input_finger   sky130_fd_pr__pfet_01v8_lvt   4     2     top
    load_finger    sky130_fd_pr__nfet_01v8       1     2     bottom
    cross_finger   sky130_fd_pr__nfet_01v8       1.05  2     bottom
    mirror_p       sky130_fd_pr__pfet_01v8       2     0.5   top
    logic_p        sky130_fd_pr__pfet_01v8       1     0.15  top
    logic_n        sky130_fd_pr__nfet_01v8       1     0.15  top
    logic_n_half   sky130_fd_pr__nfet_01v8       0.5   0.15  top
    hys_n          sky130_fd_pr__nfet_01v8       1     0.5   top
    hys_p          sky130_fd_pr__pfet_01v8_lvt   4     0.35  top
}

# Finger order in the matched rows, left to right
set tail_row   {MTAIL_0 MTAIL_1 MTAIL_2 MTAIL_3}
set input_row  {dummy M1 M2 M2 M1 dummy}
set load_upper {dummy M7 M3 M5 M6 M4 M8 dummy}
set load_lower {dummy M8 M4 M6 M5 M3 M7 dummy}

# Pitches and wire sizes (um)
set tail_pitch   4.9
set finger_pitch 2.9
set track_pitch  0.56
set track_width  0.38
set narrow_track 0.14
set strip_width  0.23
set rail_width   0.6

source [file join [file dirname [info script]] draw.tcl]

proc track {y x1 x2 {width {}}} {
    if {$width eq {}} {
        set width $::track_width
    }
    hbar m2 $y $x1 $x2 $width
}

# Channel L's tracks are drawn last, only as long as the columns on them need
proc logic_column {net x y_from} {
    column $x $y_from $::track(l,$net)
    lappend ::reach($net) $x
}

# Finger cells from the generators

finger_cells kird_dec $finger_table

# Placement and terminals

cellname create kird_dec
load kird_dec

# Heights (um), from the vdda rail down
set vdda_y      0.0
set tail_y      -1.7
set channel_a   -3.5
set input_y     -8.06
set upper_vss_y -11.0
set upper_row_y [expr {$upper_vss_y - 1.2}]
set channel_c   [expr {$upper_vss_y - 2.5}]
set symmetry_y  [expr {$channel_c - 1.5 * $track_pitch}]
set lower_row_y [expr {2 * $symmetry_y - $upper_row_y}]
set lower_vss_y [expr {2 * $symmetry_y - $upper_vss_y}]

set logic_p_y   -6.0
set channel_l   -6.76
set logic_n_y   [expr {$upper_vss_y + 1.2}]
set hys_p_y     [expr {$lower_vss_y + 1.18}]

set pocket_top    -11.43
set pocket_tap_y  -11.88
set pocket_row_y  -12.95
set pocket_bottom -13.7
set nand_top_y    -14.45
set nand_bottom_y [expr {$nand_top_y - 1.1}]
set ybn_link_y    -14.1

# Track order in each channel
# Channel C's tracks are spread out between the gate contacts of the two rows to cut
# their coupling. The rows stay where the standard pitch puts them.
set channel_c_pitch 0.68
set channel_a_nets {vbp tail inp inn}
set channel_c_nets {ym xa xb y}
set channel_l_nets {en ybn out en_n vhys}
foreach {channel first pitch} [list a $channel_a $track_pitch \
        c [expr {$symmetry_y + 1.5 * $channel_c_pitch}] $channel_c_pitch l $channel_l $track_pitch] {
    set index 0
    foreach net [set channel_${channel}_nets] {
        set track($channel,$net) [expr {$first - $index * $pitch}]
        incr index
    }
}

# Edges
set block_left   -12.35
set well_edge    10.8
set vdda_spine_x 10.3
set vss_spine_x  12.1
set block_right  21.1
set well_bottom  -10.3
set logic_well_bottom -6.6
set pocket_left  12.55
set pocket_right 20.3
set nand_x       13.7

# Wells and taps

rect nwell [expr {-$well_edge}] 0.45 $well_edge $well_bottom
rect nwell $well_edge 0.45 $block_right $logic_well_bottom
tap n -10.55 $vdda_y 20.9 $vdda_y
foreach side {-1 1} {
    tap n [expr {$side * $vdda_spine_x}] $vdda_y [expr {$side * $vdda_spine_x}] -10.0 0.6
    tap p [expr {$side * $vss_spine_x}] $upper_vss_y [expr {$side * $vss_spine_x}] $lower_vss_y 0.6
}
tap p $block_left $upper_vss_y 20.2 $upper_vss_y
tap p $block_left $lower_vss_y 15.0 $lower_vss_y

# The mirror and the NAND's pull-up on y sit in a well of their own beside channel C.
# Its tap takes vdda on second metal from the foot of the right spine.
rect nwell $pocket_left $pocket_top $pocket_right $pocket_bottom
tap n [expr {$pocket_left + 0.2}] $pocket_tap_y [expr {$pocket_right - 0.2}] $pocket_tap_y
via1 $vdda_spine_x -9.85
vbar m2 $vdda_spine_x -9.85 $pocket_tap_y 0.3
hbar m2 $pocket_tap_y $vdda_spine_x 13.1 0.3
via1 13.1 $pocket_tap_y

# Tail current source

set index 0
foreach device $tail_row {
    place $device tail_unit 0 [expr {($index - 1.5) * $tail_pitch}] $tail_y
    incr index
}
# Drains on the right strips, so that one of them shares a column with an input source
foreach device $tail_row {
    lassign [terminal $device left] x y
    vbar m1 $x $y $vdda_y $strip_width
    lassign [terminal $device right] x y
    column $x $y $track(a,tail)
    lassign [terminal $device gate] x y
    column $x $y $track(a,vbp)
}
track $track(a,vbp) $block_left 7.6
track $track(a,tail) -9.7 9.7

# Input pair, ABBA with a dummy finger at each end

set index 0
foreach device $input_row {
    set instance [expr {$device eq "dummy" ? "MD_input$index" : "${device}_$index"}]
    place $instance input_finger 0 [expr {($index - 2.5) * $finger_pitch}] $input_y
    lappend input_instances $instance $device
    incr index
}
foreach {instance device} $input_instances {
    lassign [terminal $instance gate] gate_x gate_y
    lassign [terminal $instance left] drain_x drain_y
    lassign [terminal $instance right] source_x source_y
    set half [half_width $instance]
    if {$device eq "dummy"} {
        # Dummy fingers are tied to vdda through the well taps on their side
        vbar m1 $drain_x [expr {$drain_y - $half}] $gate_y $strip_width
        vbar m1 $source_x [expr {$source_y - $half}] $gate_y $strip_width
        set side [expr {$gate_x < 0 ? -1 : 1}]
        hbar m1 $gate_y [expr {$gate_x - $side * 1.26}] [expr {$side * $vdda_spine_x}] $strip_width
        continue
    }
    column $source_x [expr {$source_y + $half}] $track(a,tail)
    column $gate_x $gate_y $track(a,[expr {$device eq "M1" ? "inp" : "inn"}])
    # Drains drop on third metal straight to the load channel
    set drain_y [expr {$drain_y - $half + 0.2}]
    via1 $drain_x $drain_y
    riser $drain_x $drain_y $track(c,[expr {$device eq "M1" ? "xa" : "xb"}])
}
track $track(a,inp) $block_left 4.6
track $track(a,inn) $block_left 4.6

# Diode and cross-coupled loads with the second stage, two rows about channel C
# The rows are point symmetric: the lower row is the upper one read backwards, so every
# device has one finger in each row, and its drain on the left strip above and the right below.

set finger_cell {M3 load_finger M4 load_finger M5 cross_finger M6 cross_finger \
    M7 load_finger M8 load_finger dummy load_finger}
set finger_nets {M3 {xa xa} M4 {xb xb} M5 {xa xb} M6 {xb xa} M7 {ym xa} M8 {y xb}}

foreach {row orient row_y vss_y drain_side source_side gate_shift} [list \
        upper 0 $upper_row_y $upper_vss_y left right -0.35 \
        lower v $lower_row_y $lower_vss_y right left 0.35] {
    set devices [set load_$row]
    set index 0
    foreach device $devices {
        set instance ${device}_${row}
        if {$device eq "dummy"} {
            set instance MD_${row}$index
        }
        place $instance [dict get $finger_cell $device] $orient \
            [expr {($index - 3.5) * $finger_pitch}] $row_y
        set toward [expr {$row eq "upper" ? 1 : -1}]
        set half [half_width $instance]
        lassign [terminal $instance gate] gate_x gate_y
        lassign [terminal $instance $drain_side] drain_x drain_y
        lassign [terminal $instance $source_side] source_x source_y
        if {$device eq "dummy"} {
            # Gate and both strips of a dummy join at its gate contact and run to the vss rail
            foreach strip_x [list $drain_x $source_x] {
                vbar m1 $strip_x [expr {$gate_y - $toward * 0.115}] $vss_y $strip_width
            }
            hbar m1 $gate_y [expr {$gate_x - 1.26}] [expr {$gate_x + 1.26}] $strip_width
        } else {
            lassign [dict get $finger_nets $device] drain_net gate_net
            vbar m1 $source_x [expr {$source_y + $toward * $half}] $vss_y $strip_width
            column $drain_x [expr {$drain_y - $toward * $half}] $track(c,$drain_net)
            column [expr {$gate_x + $gate_shift}] $gate_y $track(c,$gate_net)
        }
        incr index
    }
}
track $track(c,xa) -7.8 7.8 $narrow_track
track $track(c,xb) -7.8 7.8 $narrow_track

# Mirror and NAND inputs beside channel C

set pocket_row {M9 mirror_p 14.05 M10 mirror_p 16.95 MNANDP1 logic_p 19.45}
foreach {device cell x} $pocket_row {
    place $device $cell 270 $x $pocket_row_y
    lassign [terminal $device right] source_x source_y
    rect m1 [expr {$x - 0.2}] $source_y [expr {$x + 0.2}] $pocket_tap_y
}

# ym joins the diode's gate and drain and M10's gate along the drain strip
lassign [terminal M9 gate] diode_gate_x gate_y
lassign [terminal M9 left] x drain_y
lassign [terminal M10 gate] x10 gate_y
vbar m1 $diode_gate_x $gate_y $track(c,ym) $strip_width
vbar m1 $x10 $gate_y $drain_y $strip_width
hbar m1 $drain_y $diode_gate_x $x10 $strip_width
via1 $diode_gate_x $track(c,ym)
track $track(c,ym) -8.6 [expr {$diode_gate_x + 0.13}] $narrow_track

# y runs along M10's drain strip to MNANDP1's gate, and drops to channel C near its left end
lassign [terminal M10 left] x drain_y
lassign [terminal MNANDP1 gate] gate_x gate_y
hbar m1 $drain_y $x $gate_x $strip_width
vbar m1 $gate_x $gate_y $drain_y $strip_width
set y_drop_x [expr {$x - 0.55}]
column $y_drop_x $drain_y $track(c,y)
track $track(c,y) -8.6 [expr {$y_drop_x + 0.13}] $narrow_track

# The NAND pull-down is a stack: MNANDN1 above, MNANDN2 turned round below it so that
# its gate contact sits on the side away from MNANDN1's.
place MNANDN1 logic_n 270 $nand_x $nand_top_y
place MNANDN2 logic_n 90 $nand_x $nand_bottom_y

# MNANDN1's gate drops to y a little to the left, clear of MNANDN2's drain strip
lassign [terminal MNANDN1 gate] x y
hbar m1 $y [expr {$x - 0.2}] $x $strip_width
column [expr {$x - 0.2}] $y $track(c,y)

lassign [terminal MNANDN1 left] x top_y
lassign [terminal MNANDN2 left] x bottom_y
rect m1 [expr {$x - 0.2}] $top_y [expr {$x + 0.2}] $bottom_y
lassign [terminal MNANDN2 right] x y
rect m1 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $lower_vss_y

lassign [terminal MNANDN2 gate] x y
set en_foot_y [expr {$nand_bottom_y - 0.65}]
column $x $y $en_foot_y
riser $x $en_foot_y $track(l,en)
lappend reach(en) $x

# Hysteresis switch in its own well on vref_sw

set hys_x 18.0
set vref_y $lower_vss_y
rect nwell 15.2 [expr {$hys_p_y + 0.7}] 20.6 [expr {$vref_y - 0.47}]
tap n 15.4 $vref_y 20.4 $vref_y
place MHYSP hys_p 270 $hys_x $hys_p_y
lassign [terminal MHYSP left] x y
rect m1 16.2 $y 19.8 $vref_y
set stack_y [expr {$hys_p_y + 1.2}]
lassign [terminal MHYSP right] x y
vbar m1 $x $y $stack_y $strip_width
via1 $x $stack_y
riser $x $stack_y $track(l,vhys)
lappend reach(vhys) $x

# ybn below the mirror on second metal, up to channel L on third
set ybn_ends {}
lassign [terminal MNANDN1 right] x y
via1 $x $ybn_link_y
lappend ybn_ends $x
foreach device {MNANDP1 MHYSP} which {left gate} {
    lassign [terminal $device $which] x y
    column $x $y $ybn_link_y
    lappend ybn_ends $x
}
hbar m2 $ybn_link_y [expr {[::tcl::mathfunc::min {*}$ybn_ends] - 0.13}] \
    [expr {[::tcl::mathfunc::max {*}$ybn_ends] + 0.13}] 0.26
# The riser sits where its via pads keep clear of the others on both narrow lines
set ybn_riser_x 15.25
riser $ybn_riser_x $ybn_link_y $track(l,ybn)
lappend reach(ybn) $ybn_riser_x

# Output inverter, clamp, hysteresis pull-down and the NAND's en pull-up, about channel L

set logic_p_row {MNANDP2 16.2 {ybn en} MOUTP 18.2 {out ybn}}
foreach {device x nets} $logic_p_row {
    place $device logic_p 270 $x $logic_p_y
    lassign $nets drain_net gate_net
    lassign [terminal $device right] source_x source_y
    lassign [terminal $device left] drain_x drain_y
    lassign [terminal $device gate] gate_x gate_y
    rect m1 [expr {$x - 0.2}] $source_y [expr {$x + 0.2}] $vdda_y
    logic_column $drain_net $drain_x $drain_y
    logic_column $gate_net $gate_x $gate_y
}

set logic_n_row {MHYSN hys_n 15.6 {vhys ybn} MOUTN logic_n_half 17.4 {out ybn} \
    MCLAMP logic_n_half 19.0 {out en_n}}
foreach {device cell x nets} $logic_n_row {
    place $device $cell 270 $x $logic_n_y
    lassign $nets drain_net gate_net
    lassign [terminal $device right] drain_x drain_y
    lassign [terminal $device left] source_x source_y
    lassign [terminal $device gate] gate_x gate_y
    rect m1 [expr {$x - 0.2}] $source_y [expr {$x + 0.2}] $upper_vss_y
    logic_column $drain_net $drain_x $drain_y
    logic_column $gate_net $gate_x $gate_y
}

# Ports run on to the right edge
foreach net $channel_l_nets {
    set right [expr {[::tcl::mathfunc::max {*}$reach($net)] + 0.2}]
    if {$net ne "ybn"} {
        set right $block_right
    }
    set left [expr {[::tcl::mathfunc::min {*}$reach($net)] - 0.2}]
    track $track(l,$net) $left $right $narrow_track
}

# Ports and inner nets

label_at vdda m1 -10.0 [expr {$vdda_y + 0.2}]
label_at vss m1 -11.0 [expr {$upper_vss_y + 0.2}]
label_at vref_sw m1 20.0 [expr {$vref_y + 0.2}]
label_at vbp m2 -12.0 $track(a,vbp)
label_at inp m2 -12.0 $track(a,inp)
label_at inn m2 -12.0 $track(a,inn)
label_at en m2 20.8 $track(l,en)
label_at en_n m2 20.8 $track(l,en_n)
label_at out m2 20.8 $track(l,out)
label_at vhys m2 20.8 $track(l,vhys)
label_at xa m2 -7.0 $track(c,xa)
label_at xb m2 7.0 $track(c,xb)

select top cell
puts "kird_dec bounding box (um): [lmap value [box values] {expr {$value / 200.0}}]"
gds write kird_dec
quit -noprompt
