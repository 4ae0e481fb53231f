# kird: the macro, assembled from the five drawn blocks and the routed kird_ctrl

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout draw.tcl]

set strip_width 0.3
set wire 0.3
set half_wire [expr {$wire / 2.0}]
set macro_height 218

# Block layouts, read as they were written
gds readonly true
foreach gds [list build/layout/kird_att.gds build/layout/kird_pre.gds build/layout/kird_dec.gds \
        build/layout/kird_bias.gds build/layout/kird_pwr.gds build/layout/kird_gap.gds \
        build/flow/results/sky130hd/kird_ctrl/base/6_final.gds] {
    gds read [file join $root $gds]
}

# The attenuator's pads and tap tracks move with its unit count, so the wiring takes them
# from its labels (um, in the block's own coordinates)
proc label_position {cell name} {
    load $cell
    box values 0 0 1um 1um
    set per_um [lindex [box values] 2]
    box values -1 -1 -1 -1
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    if {$x1 == -1 && $y1 == -1} {
        error "$cell has no label $name"
    }
    return [list [expr {($x1 + $x2) / 2.0 / $per_um}] [expr {($y1 + $y2) / 2.0 / $per_um}]]
}
foreach name {canh canl vhys vref_sw taph tapl} {
    set att_pin($name) [label_position kird_att $name]
}

# kird_gap's pins, and its size, which sets the macro's width
set gap_nets {vdda vss vref_sw vbp run sel[4] sel[3] sel[2] sel[1] sel[0] en en_n expired}
foreach name $gap_nets {
    set gap_pin($name) [label_position kird_gap $name]
}
load kird_gap
select top cell
box values 0 0 1um 1um
set per_um [lindex [box values] 2]
select top cell
lassign [box values] gap_x1 gap_y1 gap_x2 gap_y2
set gap_width [expr {($gap_x2 - $gap_x1) / double($per_um)}]
set gap_height [expr {($gap_y2 - $gap_y1) / double($per_um)}]
set gap_offset [list [expr {$gap_x1 / double($per_um)}] [expr {$gap_y1 / double($per_um)}]]

# kird_gap stands right of kird_ctrl, its top below kird_ctrl's bottom edge and the VSS strap
# under it, and the macro ends just past it
set gap_left 322.0
set gap_top 156.0
set gap_origin_x [expr {$gap_left - [lindex $gap_offset 0]}]
set gap_origin_y [expr {$gap_top - $gap_height - [lindex $gap_offset 1]}]
set macro_width [expr {ceil($gap_left + $gap_width + 6.0)}]

cellname create kird
load kird

# Placement: each block's own origin lands on (x, y). The attenuator lies along the bottom
# edge, where CANH and CANL leave, with the preamplifier and the decision stage above its
# taps. Bias and power sit on the far side, and kird_ctrl in the corner away from the taps.
# kird_bias is turned, so that its vbp, en_n and vdda face the channel below it.
#   block      orientation  x        y
set placement {
    kird_att   0            20.0     8.0
    kird_pre   0            45.0     114.9
    kird_dec   0            146.475  140.0
    kird_bias  180          99.925   184.6
    kird_pwr   0            6.0      170.0
    kird_ctrl  0            262.0    160.0
    kird_gap   0            $gap_origin_x $gap_origin_y
}
foreach {block orient x y} [subst $placement] {
    box values 0 0 0 0
    set id [getcell $block $orient child 0 0 parent [fmt $x]um [fmt $y]um]
    select cell $id
    identify x$block
    select clear
    set origin($block) [list $x $y $orient]
}

# A point of a block in macro coordinates
proc at {block x y} {
    lassign $::origin($block) origin_x origin_y orient
    if {$orient == 180} {
        return [list [expr {$origin_x - $x}] [expr {$origin_y - $y}]]
    }
    return [list [expr {$origin_x + $x}] [expr {$origin_y + $y}]]
}
proc at_x {block x y} { return [lindex [at $block $x $y] 0] }
proc at_y {block x y} { return [lindex [at $block $x $y] 1] }

# Via with its second-metal pad stretched along x, for the blocks' short pin pads
proc via2_across {x y} {
    square m2 $x $y 0.19 0.14
    square m3 $x $y 0.19 0.165
    square via2 $x $y 0.14 0.14
}

# Stack up to fourth metal; the third-metal pad alone would be under the minimum area
proc via4_stack {x y from} {
    if {$from eq "m1"} {
        via1 $x $y
    }
    if {$from in {m1 m2}} {
        via2 $x $y
    }
    via3 $x $y
    square m3 $x $y 0.3 0.3
}

# Wires run half their width past each end, so that two of them meet in a full corner
proc hwire {layer y x1 x2} {
    hbar $layer $y [expr {min($x1, $x2) - $::half_wire}] [expr {max($x1, $x2) + $::half_wire}] $::wire
}
proc vwire {layer x y1 y2} {
    vbar $layer $x [expr {min($y1, $y2) - $::half_wire}] [expr {max($y1, $y2) + $::half_wire}] $::wire
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [fmt [expr {min($x1, $x2)}]]um [fmt [expr {min($y1, $y2)}]]um \
        [fmt [expr {max($x1, $x2)}]]um [fmt [expr {max($y1, $y2)}]]um
    label $name c $layer
}

# Tracks of the channel between the rows, second metal
set track(vbp)      145.0
set track(en_n)     147.0
set track(en)       149.0
set track(idle_raw) 151.0
set track(done)     153.0

# Columns beside kird_pwr's right edge, third metal
set column(done) 44.0
set column(en_n) 46.0
set column(en)   48.0
set column(vbp)  50.0

# Columns beside kird_dec's right edge, third metal
set dec_column(vhys)     169.0
set dec_column(en_n)     170.5
set dec_column(idle_raw) 172.0
set dec_column(en)       173.5

# Channel above the attenuator
set vref_sw_y 100.0
set vhys_y    104.0

# ---------------------------------------------------------------- taps
# taph and tapl leave the attenuator's tap tracks side by side on third metal, between two
# vss shields that start on the attenuator's top ring, and turn into the preamplifier's
# inputs on its right edge.

# The tap tracks are labelled at their middle, and run 33.46 um (taph) and 34.94 um (tapl) to its left
set tapl_x [at_x kird_att [expr {[lindex $att_pin(tapl) 0] - 34.5}] 0]
set taph_x [at_x kird_att [expr {[lindex $att_pin(taph) 0] - 33.0}] 0]
set taph_track_y [at_y kird_att 0 [lindex $att_pin(taph) 1]]
set tapl_track_y [at_y kird_att 0 [lindex $att_pin(tapl) 1]]
set inp_y [at_y kird_pre 0 2.82]
set inn_y [at_y kird_pre 0 -2.82]
set pre_right [at_x kird_pre 80 0]
set att_top_ring [at_y kird_att 0 88.7]

via2_across $tapl_x $tapl_track_y
vwire m3 $tapl_x $tapl_track_y $inn_y
via2 $tapl_x $inn_y
hwire m2 $inn_y [expr {$pre_right - 0.2}] $tapl_x

via2_across $taph_x $taph_track_y
vwire m3 $taph_x $taph_track_y $inp_y
via2 $taph_x $inp_y
hwire m2 $inp_y [expr {$pre_right - 0.2}] $taph_x

set shield_top [expr {$inp_y + 1.5}]
foreach x [list [expr {$tapl_x - 1.5}] [expr {$taph_x + 1.5}]] {
    via1 $x $att_top_ring
    via2 $x $att_top_ring
    vwire m3 $x $att_top_ring $shield_top
}

# ---------------------------------------------------------------- outp, outn
# The preamplifier's outputs rise on third metal from their drain lines and run over to the
# decision stage's inputs, outp above outn so that the two never cross.

set outp_x [at_x kird_pre 41.5 0]
set outp_from [at_y kird_pre 0 -4.5]
set outn_x [at_x kird_pre 45.0 0]
set outn_from [at_y kird_pre 0 1.4]
set dec_left [at_x kird_dec -12.35 0]
set dec_inp_y [at_y kird_dec 0 -4.62]
set dec_inn_y [at_y kird_dec 0 -5.18]
set dec_vbp_y [at_y kird_dec 0 -3.5]

riser $outp_x $outp_from $dec_inp_y
hwire m2 $dec_inp_y $outp_x [expr {$dec_left + 0.2}]

riser $outn_x $outn_from $dec_inn_y
hwire m2 $dec_inn_y $outn_x [expr {$dec_left + 0.2}]

# ---------------------------------------------------------------- vbp
# From kird_bias down to the channel, then to the preamplifier's vbp riser on its right
# edge, the decision stage's left edge and kird_pwr's right edge.

set bias_vbp_x [at_x kird_bias 24.0 0]
set bias_vbp_end [at_y kird_bias 0 24.0]
set pre_vbp_x [at_x kird_pre 79.5 0]
set pre_vbp_top [at_y kird_pre 0 3.4]
set pwr_right [at_x kird_pwr 35.8 0]

vwire m3 $bias_vbp_x $track(vbp) $bias_vbp_end
via2 $bias_vbp_x $track(vbp)
hwire m2 $track(vbp) $column(vbp) $pre_vbp_x
via2 $pre_vbp_x $track(vbp)
vwire m3 $pre_vbp_x $pre_vbp_top $track(vbp)
via2 $pre_vbp_x $dec_vbp_y
hwire m2 $dec_vbp_y $pre_vbp_x [expr {$dec_left + 0.2}]

# ---------------------------------------------------------------- kird_pwr's right edge
# Each of done, en_n, en and vbp turns up a column of its own from its channel track.

foreach {net local_y} {done 23.5 en_n 21.82 en 21.26 vbp 26.3} {
    set y [at_y kird_pwr 0 $local_y]
    set x $column($net)
    hwire m2 $y [expr {$pwr_right - 0.2}] $x
    riser $x $track($net) $y
}

# ---------------------------------------------------------------- kird_ctrl
# The routed pins are pin-purpose shapes that the routed wire overlaps only in part, so
# every wire here runs onto the drawing-purpose wire itself.

set ctrl_done_x [at_x kird_ctrl 25.99 0]
set ctrl_en_n_x [at_x kird_ctrl 25.07 0]
set ctrl_idle_raw_x [at_x kird_ctrl 25.07 0]
set ctrl_bottom [at_y kird_ctrl 0 0]
set ctrl_top [at_y kird_ctrl 0 50]
set ctrl_left [at_x kird_ctrl 0 0]
set ctrl_right [at_x kird_ctrl 50 0]
set ctrl_en_y [at_y kird_ctrl 0 24.82]
set ctrl_pd_y [at_y kird_ctrl 0 23.46]
set ctrl_idle_y [at_y kird_ctrl 0 23.46]
set ctrl_busidle_y [at_y kird_ctrl 0 27.54]

# done: straight down on second metal to its track
vbar m2 $ctrl_done_x [expr {$ctrl_bottom + 0.8}] [expr {$ctrl_bottom - 0.5}] 0.14
vwire m2 $ctrl_done_x [expr {$ctrl_bottom - 0.5}] $track(done)
hwire m2 $track(done) $column(done) $ctrl_done_x

# en_n: down to a third-metal column that crosses the done track
set en_n_turn [expr {$ctrl_bottom - 2.0}]
vbar m2 $ctrl_en_n_x [expr {$ctrl_bottom + 0.8}] $en_n_turn 0.14
riser $ctrl_en_n_x $en_n_turn $track(en_n)
hwire m2 $track(en_n) $column(en_n) $ctrl_en_n_x

# en: out of the left edge, over PD's column on second metal, and down the decision
# stage's column, which crosses the channel and picks up the en track
set en_turn [expr {$ctrl_left - 1.0}]
hwire m3 $ctrl_en_y $en_turn [expr {$ctrl_left + 1.0}]
via2 $en_turn $ctrl_en_y
hwire m2 $ctrl_en_y $dec_column(en) $en_turn
hwire m2 $track(en) $column(en) $dec_column(en)
via2 $dec_column(en) $track(en)

# idle_raw: from the decision stage's column along its track, up the right side on second
# metal, which crosses IDLE's pin, and into the top of kird_ctrl
set idle_raw_right [expr {$ctrl_right + 4.0}]
set idle_raw_top [expr {$ctrl_top + 2.5}]
hwire m2 $track(idle_raw) $dec_column(idle_raw) $idle_raw_right
vwire m2 $idle_raw_right $track(idle_raw) $idle_raw_top
hwire m2 $idle_raw_top $ctrl_idle_raw_x $idle_raw_right
vbar m2 $ctrl_idle_raw_x $idle_raw_top [expr {$ctrl_top - 0.6}] 0.14

# ---------------------------------------------------------------- kird_dec's right edge
# The four pins sit 0.56 um apart, so each runs out to a column of its own, which ends
# on the net's track or, for en, on its run from kird_ctrl.

set dec_right [at_x kird_dec 21.1 0]
foreach {net local_y column_end} [list vhys -9.0 $vhys_y en_n -8.44 $track(en_n) \
        idle_raw -7.88 $track(idle_raw) en -6.76 $ctrl_en_y] {
    set y [at_y kird_dec 0 $local_y]
    hwire m2 $y [expr {$dec_right - 0.2}] $dec_column($net)
    riser $dec_column($net) $y $column_end
}

# en_n into kird_bias, whose en_n riser ends on its edge
set bias_en_n_x [at_x kird_bias 18.99 0]
set bias_en_n_end [at_y kird_bias 0 27.0]
vwire m3 $bias_en_n_x $track(en_n) $bias_en_n_end
via2 $bias_en_n_x $track(en_n)

# ---------------------------------------------------------------- vhys
# From the decision stage down its column, along the channel above the attenuator and into
# the attenuator's vhys pad, on the far right of its tap side.

set att_vhys_x [at_x kird_att [lindex $att_pin(vhys) 0] 0]
set att_pad_y [at_y kird_att 0 [lindex $att_pin(vhys) 1]]
hwire m2 $vhys_y $dec_column(vhys) $att_vhys_x
via2 $att_vhys_x $vhys_y
vwire m3 $att_vhys_x $att_pad_y $vhys_y
via2_across $att_vhys_x $att_pad_y

# ---------------------------------------------------------------- vref_sw
# The attenuator's vref_sw pad is on its bottom edge. One branch rises over the array, past
# the end of the tap tracks, to the decision stage. The other runs under the array and up
# the left edge to kird_pwr, so that neither crosses taph or tapl.

set att_vref_sw_x [at_x kird_att [lindex $att_pin(vref_sw) 0] 0]
set att_vref_sw_y [at_y kird_att 0 [lindex $att_pin(vref_sw) 1]]
set dec_vref_sw [at kird_dec 17.9 -17.3]
set vref_sw_left 3.6
set vref_sw_bottom 5.0
set pwr_vref_sw_y [at_y kird_pwr 0 14.0]
set pwr_left [at_x kird_pwr 0 0]

lassign $dec_vref_sw dec_vref_sw_x dec_vref_sw_y
via2_across $att_vref_sw_x $att_vref_sw_y
riser $att_vref_sw_x $vref_sw_bottom $vref_sw_y
hwire m2 $vref_sw_y $dec_vref_sw_x $att_vref_sw_x
riser $dec_vref_sw_x $vref_sw_y $dec_vref_sw_y
via1 $dec_vref_sw_x $dec_vref_sw_y

hwire m2 $vref_sw_bottom $vref_sw_left $att_vref_sw_x
riser $vref_sw_left $vref_sw_bottom $pwr_vref_sw_y
hwire m2 $pwr_vref_sw_y $vref_sw_left [expr {$pwr_left + 0.5}]

# ---------------------------------------------------------------- supplies
# VSS: a strap under the attenuator, which is also the pin, one across the channel above
# it, one under kird_ctrl, and the two edges joining them. VDD: the left edge above
# kird_pwr and a strap along the top. vdda: from kird_pwr down to a strap across the
# channel between the rows, with drops to the three blocks it feeds.

set vss_bottom_top 8.9
rect m4 0 0 $macro_width $vss_bottom_top
set vss_channel {99.0 102.0}
rect m4 0.5 [lindex $vss_channel 0] [expr {$gap_left - 6.6}] [lindex $vss_channel 1]
rect m4 0.5 0 3.0 [expr {[lindex $vss_channel 1] + 16.0}]
set vss_right [expr {$macro_width - 3.0}]
set vss_upper {162.5 164.5}
lassign $vss_upper vss_upper_bottom vss_upper_top
rect m4 $vss_right 0 [expr {$macro_width - 0.5}] $vss_upper_top
rect m4 42.0 $vss_upper_bottom [expr {$macro_width - 0.5}] $vss_upper_top

# attenuator's ring, bottom and top
set att_bottom_ring [at_y kird_att 0 0.53]
foreach local_x {10 40 70 100 130 200 230 260 280} {
    set x [at_x kird_att $local_x 0]
    via4_stack $x $att_bottom_ring m1
    via4_stack $x $att_top_ring m1
    vbar m4 $x $att_top_ring [lindex $vss_channel 0] 0.6
}

# preamplifier's vss column at its left end, out to the left edge
set pre_vss_y [at_y kird_pre 0 0]
hbar m1 $pre_vss_y 1.7 [at_x kird_pre -40.6 0] 0.4
via4_stack 2.0 $pre_vss_y m1

# decision stage's vss, below its bottom edge
set dec_vss [at kird_dec -11.0 -19.2]
vbar m1 [lindex $dec_vss 0] [at_y kird_dec 0 -17.9] [expr {[lindex $dec_vss 1] - 0.3}] 0.4
via4_stack {*}$dec_vss m1
vbar m4 [lindex $dec_vss 0] [lindex $vss_channel 1] [lindex $dec_vss 1] 0.6

# kird_bias's vss rail, out past its edge onto the upper strap
set bias_vss [at kird_bias -2.5 21.0]
hbar m1 [lindex $bias_vss 1] [at_x kird_bias -0.5 0] [at_x kird_bias -2.75 0] 0.4
via4_stack {*}$bias_vss m1

# kird_pwr's vss stub on its right edge
set pwr_vss [list 43.0 [at_y kird_pwr 0 18.0]]
rect m2 [at_x kird_pwr 34.85 0] [expr {[lindex $pwr_vss 1] - 0.25}] 43.2 [expr {[lindex $pwr_vss 1] + 0.25}]
via4_stack {*}$pwr_vss m2
rect m4 42.0 $vss_upper_bottom 44.0 [expr {[lindex $pwr_vss 1] + 0.2}]

# kird_ctrl's vss stripe, down onto the upper strap
rect m4 [at_x kird_ctrl 17.83 0] $vss_upper_bottom [at_x kird_ctrl 19.43 0] [at_y kird_ctrl 0 6.0]

# VDD
set vdd_top [expr {$macro_height - 0.5}]
set vdd_strap [list [expr {$vdd_top - 3.5}] $vdd_top]
set pwr_vdd_y [at_y kird_pwr 0 29.6]
hbar m1 $pwr_vdd_y 1.0 [expr {$pwr_left + 0.5}] 0.4
via4_stack 1.3 $pwr_vdd_y m1
rect m4 0 [expr {$pwr_vdd_y - 1.0}] 2.6 $vdd_top
set ctrl_vdd_stripe [list [at_x kird_ctrl 31.4 0] [at_x kird_ctrl 33.0 0]]
rect m4 0 [lindex $vdd_strap 0] [lindex $ctrl_vdd_stripe 1] $vdd_top
rect m4 [lindex $ctrl_vdd_stripe 0] [at_y kird_ctrl 0 40.0] [lindex $ctrl_vdd_stripe 1] $vdd_top

# vdda
set vdda_strap {141.0 143.0}
set pwr_vdda [at kird_pwr 8.0 27.0]
via4_stack {*}$pwr_vdda m2
set vdda_x [lindex $pwr_vdda 0]
rect m4 [expr {$vdda_x - 1.0}] [lindex $vdda_strap 0] [expr {$vdda_x + 1.0}] [expr {[lindex $pwr_vdda 1] + 0.2}]
rect m4 [expr {$vdda_x - 1.0}] [lindex $vdda_strap 0] [expr {$gap_left - 5.3}] [lindex $vdda_strap 1]

set pre_vdda [at kird_pre 76.0 9.3]
vbar m1 [lindex $pre_vdda 0] [at_y kird_pre 0 6.3] [expr {[lindex $pre_vdda 1] + 0.3}] 0.4
via4_stack {*}$pre_vdda m1
vbar m4 [lindex $pre_vdda 0] [lindex $pre_vdda 1] [lindex $vdda_strap 1] 0.8

set dec_vdda [at kird_dec 3.5 -0.1]
via4_stack {*}$dec_vdda m1
vbar m4 [lindex $dec_vdda 0] [lindex $dec_vdda 1] [lindex $vdda_strap 1] 0.8

set bias_vdda [at kird_bias 30.0 28.9]
vbar m1 [lindex $bias_vdda 0] [at_y kird_bias 0 27.0] [at_y kird_bias 0 29.2] 0.4
via4_stack {*}$bias_vdda m1
vbar m4 [lindex $bias_vdda 0] [lindex $vdda_strap 0] [lindex $bias_vdda 1] 0.8

# ---------------------------------------------------------------- kird_gap
# Its signal pins are on its top edge. run, sel and expired rise on second metal to kird_ctrl's
# right-edge pins and turn onto them on third metal. en and en_n come along their channel
# tracks, rise beside the block and cross over to their pins on third metal. vref_sw and vbp
# come the same way into its left edge, and vdda and VSS drop from fourth-metal straps.

proc gap_at {name} {
    lassign $::gap_pin($name) x y
    return [list [expr {$::gap_origin_x + $x}] [expr {$::gap_origin_y + $y}]]
}

foreach {net local_y} {run 5.78 sel[4] 7.82 sel[3] 9.86 sel[2] 11.9 sel[1] 13.94 sel[0] 15.98 expired 18.02} {
    lassign [gap_at $net] x y
    set ctrl_y [at_y kird_ctrl 0 $local_y]
    vwire m2 $x $y $ctrl_y
    via2 $x $ctrl_y
    hwire m3 $ctrl_y [expr {$ctrl_right - 1.0}] $x
}

set gap_pin_top [lindex [gap_at run] 1]
foreach {net riser_x cross_y} [list en [expr {$gap_left - 2.5}] [expr {$gap_pin_top + 3.0}] \
        en_n [expr {$gap_left - 1.5}] [expr {$gap_pin_top + 2.0}]] {
    lassign [gap_at $net] x y
    riser $riser_x $track($net) $cross_y
    hwire m3 $cross_y $riser_x $x
    via2 $x $cross_y
    vwire m2 $x $y $cross_y
}
hwire m2 $track(en) $dec_column(en) [expr {$gap_left - 2.5}]
hwire m2 $track(en_n) $ctrl_en_n_x [expr {$gap_left - 1.5}]

foreach {net riser_x from_y} [list vbp [expr {$gap_left - 3.5}] $track(vbp) \
        vref_sw [expr {$gap_left - 4.5}] $vref_sw_y] {
    lassign [gap_at $net] x y
    riser $riser_x $from_y $y
    hwire m2 $y $riser_x [expr {$x + 0.3}]
}
hwire m2 $track(vbp) $pre_vbp_x [expr {$gap_left - 3.5}]
hwire m2 $vref_sw_y $dec_vref_sw_x [expr {$gap_left - 4.5}]

# vdda from its strap, VSS from the channel strap, each down a fourth-metal column
foreach {net column_x strap_y} [list vdda [expr {$gap_left - 5.7}] [lindex $vdda_strap 0] \
        vss [expr {$gap_left - 7.0}] [lindex $vss_channel 1]] {
    lassign [gap_at $net] x y
    vbar m4 $column_x [expr {min($y, $strap_y) - 0.3}] [expr {max($y, $strap_y) + 0.3}] 0.8
    via4_stack $column_x $y m2
    hwire m2 $y $column_x [expr {$x + 0.3}]
}

# ---------------------------------------------------------------- pins

# CANH and CANL straight down from the attenuator's pads over the array
foreach {net local} {CANH canh CANL canl} {
    lassign [at kird_att {*}$att_pin($local)] x y
    via2_across $x $y
    vwire m3 $x $half_wire $y
    pin $net m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 1.0
}

# VREF from the left edge into kird_pwr's vref rail
set vref_y [at_y kird_pwr 0 11.0]
hbar m1 $vref_y 0.7 [expr {$pwr_left + 0.5}] 0.4
via1 1.0 $vref_y
via2 1.0 $vref_y
pin VREF m3 0 [expr {$vref_y - 0.2}] 1.2 [expr {$vref_y + 0.2}]

# PD from the top edge into kird_ctrl's pd wire, IDLE out of its right edge
set pd_x [expr {$ctrl_left - 2.5}]
vwire m3 $pd_x $ctrl_pd_y [expr {$macro_height - $half_wire}]
hwire m3 $ctrl_pd_y $pd_x [expr {$ctrl_left + 1.0}]
pin PD m3 [expr {$pd_x - 0.15}] [expr {$macro_height - 1.0}] [expr {$pd_x + 0.15}] $macro_height

foreach {net y} [list IDLE $ctrl_idle_y BUSIDLE $ctrl_busidle_y] {
    hwire m3 $y [expr {$ctrl_right - 1.0}] [expr {$macro_width - $half_wire}]
    pin $net m3 [expr {$macro_width - 1.0}] [expr {$y - 0.15}] $macro_width [expr {$y + 0.15}]
}

# GAP[2:0] up from kird_ctrl's top edge. They turn onto third metal below idle_raw's run
# along the top, which they cross.
set gap_turn [expr {$idle_raw_top - 1.5}]
foreach {bit local_x} {0 35.19 1 37.03 2 38.87} {
    set x [at_x kird_ctrl $local_x 0]
    vbar m2 $x [expr {$ctrl_top - 0.6}] [expr {$gap_turn + 0.15}] 0.14
    via2 $x $gap_turn
    vwire m3 $x $gap_turn [expr {$macro_height - $half_wire}]
    pin GAP\[$bit\] m3 [expr {$x - 0.15}] [expr {$macro_height - 1.0}] [expr {$x + 0.15}] $macro_height
}

pin VDD m4 0 [expr {$pwr_vdd_y - 1.0}] 2.6 $vdd_top
# VSS's pin is the strap's left part, clear of the CANH and CANL pins that pass under it
pin VSS m4 0 0 [expr {$att_vref_sw_x - 10.0}] $vss_bottom_top

# Inner nets, named for the extraction
label_at vdda m4 {*}[list $vdda_x [expr {[lindex $vdda_strap 0] + 1.0}]]
label_at vref_sw m3 $vref_sw_left 150.0
label_at vbp m2 [expr {$column(vbp) + 1.0}] $track(vbp)
label_at en m2 [expr {$column(en) + 1.0}] $track(en)
label_at en_n m2 [expr {$column(en_n) + 1.0}] $track(en_n)
label_at done m2 [expr {$column(done) + 1.0}] $track(done)
label_at idle_raw m2 [expr {$dec_column(idle_raw) + 1.0}] $track(idle_raw)
label_at vhys m2 [expr {$dec_column(vhys) + 1.0}] $vhys_y
label_at taph m3 $taph_x [expr {$inp_y - 2.0}]
label_at tapl m3 $tapl_x [expr {$inn_y - 2.0}]
label_at outp m2 [expr {$outp_x + 2.0}] $dec_inp_y
label_at outn m2 [expr {$outn_x + 2.0}] $dec_inn_y

select top cell
puts "kird bounding box (um): [lmap value [box values] {expr {$value / 200.0}}]"
gds write kird
quit -noprompt
