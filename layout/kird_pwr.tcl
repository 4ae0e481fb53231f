# kird_pwr: layout of the header, the VREF switch and the wake timer, placed from the kit's device generators

# Finger cells
#   cell           generator                       w     l     gate contact
set finger_table {
    header_finger  sky130_fd_pr__pfet_01v8_hvt     5     0.15  bottom
    switch_finger  sky130_fd_pr__pfet_01v8_lvt     4     0.35  top
    charge_p       sky130_fd_pr__pfet_01v8         1     4     bottom
    schmitt_p      sky130_fd_pr__pfet_01v8         1     1     bottom
    output_p       sky130_fd_pr__pfet_01v8         0.42  0.15  top
    gate_cap       sky130_fd_pr__pfet_01v8         2     2     bottom
    reset_n        sky130_fd_pr__nfet_01v8         1     0.5   top
    schmitt_long   sky130_fd_pr__nfet_01v8         1     2     top
    schmitt_n      sky130_fd_pr__nfet_01v8         1     1     top
    output_n       sky130_fd_pr__nfet_01v8         1     0.15  top
}

# Timing capacitor CT, as in the schematic (um)
set cap_width  17.0
set cap_length 17.0

# Timer rows: device, cell, orientation, x, y and the net on each terminal.
# Turned fingers (270) have their gate contact at the side and their right strip toward
# the row's rail. The strips of L = 1 fingers step 0.2 um outward on their way to
# the channel to clear the gate contact, which is as wide as the gate.
set pmos_row {
    MTC   charge_p   0    17.0   28.6  {left vdda  gate vbp   right vt}
    MSPA  schmitt_p  0    21.0   28.6  {left vdda  gate vt    right sp}
    MSPB  schmitt_p  0    23.2   28.6  {left sp    gate vt    right trig}
    MSPF  schmitt_p  0    25.4   28.6  {left sp    gate trig  right vss}
    MOP   output_p   270  27.5   28.6  {left done  gate trig  right vdda}
    MCT   gate_cap   0    30.0   28.1  {left vdda  gate trig  right vdda}
}
set nmos_row {
    MPD   reset_n      270  15.6   20.2  {left vss   gate en_n  right vdda}
    MTR   reset_n      270  17.4   20.2  {left vss   gate en_n  right vt}
    MSNA  schmitt_long 0    20.4   20.2  {left vss   gate vt    right sn}
    MSNB  schmitt_n    0    23.2   20.2  {left sn    gate vt    right trig}
    MSNF  schmitt_n    0    25.4   20.2  {left sn    gate trig  right vdda}
    MON   output_n     270  27.745 20.2  {left vss   gate trig  right done}
    MDH   output_n     270  29.9   20.2  {left vss   gate en_n  right done}
}
set strip_shift {schmitt_p 0.2 schmitt_n 0.2}

# Channel tracks from the p row down to the n row
set channel_top   26.3
set track_pitch   0.56
set channel_nets  {vbp sp vss vt trig done vdda sn en_n en}

# Rails, wells and edges (um)
set rail_width   0.6
set strip_width  0.23
set track_width  0.38
set timer_rail_y 30.0
set vss_rail_y   18.9
set timer_left   14.0
set timer_right  32.2
set block_right  35.8
set vss_drop_x   32.6
set bottom_plate_x 35.0

# Header: eight fingers in a well on vdd, vdd on the rail above, vdda on a wide strap across them
set header_fingers 8
set header_pitch   1.4
set header_x       1.6
set header_y       25.2
set vdd_rail_y     29.6
set vdda_strap     4.0
set vdda_riser     {13.2 13.9}

# VREF switch: four fingers in a well on vref, vref on the rail below, vref_sw on a strap
set switch_fingers 4
set switch_pitch   1.6
set switch_x       1.6
set switch_y       14.0
set vref_rail_y    10.8
set vref_sw_strap  3.0

# en_n joins the header, the switch and the timer through a riser beside the header
set en_n_riser_x   12.4
set en_n_header_x  12.0

# CT sits below the n row; vt comes down to its top plate from the channel
set cap_left       15.0
set cap_top        18.05
set vt_riser_x     18.3

source [file join [file dirname [info script]] draw.tcl]

# A first-metal column from a terminal to a net's track
proc net_column {net x y_from} {
    column $x $y_from $::track($net)
    lappend ::reach($net) $x
}

# Fingers in a row, sources strapped to a rail on first metal and drains taken up on vias;
# returns the height of the gate contacts
proc strapped_row {device cell count x0 pitch y rail_y offsets} {
    for {set index 0} {$index < $count} {incr index} {
        set instance ${device}_$index
        place $instance $cell 0 [expr {$x0 + $index * $pitch}] $y
        lassign [terminal $instance left] x strip_y
        vbar m1 $x $strip_y $rail_y $::strip_width
        lassign [terminal $instance right] x strip_y
        foreach offset $offsets {
            via1 $x [expr {$strip_y + $offset}]
        }
    }
    return [lindex [terminal $instance gate] 1]
}

# Finger cells and the capacitor from the generators

finger_cells kird_pwr $finger_table

cellname create kird_pwr_ct
load kird_pwr_ct
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $cap_width l $cap_length]]
select top cell
lassign [lmap value [box values] {expr {$value / 200.0}}] cap_x1 cap_y1 cap_x2 cap_y2

cellname create kird_pwr
load kird_pwr

set index 0
foreach net $channel_nets {
    set track($net) [expr {$channel_top - $index * $track_pitch}]
    set reach($net) {}
    incr index
}

# Header

rect nwell 0.6 [expr {$header_y - 3.3}] 12.6 [expr {$vdd_rail_y + 0.75}]
tap n 1.0 $vdd_rail_y 12.0 $vdd_rail_y
hbar m1 $vdd_rail_y 0 12.0 1.0

set header_gate_y [strapped_row MHD header_finger $header_fingers $header_x $header_pitch $header_y \
    $vdd_rail_y {-1.2 0 1.2}]
hbar m1 $header_gate_y [expr {$header_x - 0.3}] [expr {$en_n_header_x + 0.1}] $strip_width
vbar m1 $en_n_header_x $header_gate_y $track(en_n) $strip_width
via1 $en_n_header_x $track(en_n)
lappend reach(en_n) $en_n_header_x

# The strap carries the header's whole current out to the vdda pin, and a riser takes
# vdda to the timer's rail and track.
lassign $vdda_riser riser_left riser_right
hbar m2 $header_y 0 $riser_right $vdda_strap
rect m2 $riser_left [expr {$track(vdda) - 0.19}] $riser_right [expr {$timer_rail_y + 0.3}]
set riser_x [expr {($riser_left + $riser_right) / 2.0}]
via1 $riser_x $timer_rail_y
hbar m1 $timer_rail_y $riser_left [expr {$timer_left + 0.4}] $rail_width
lappend reach(vdda) $riser_x

# VREF switch

rect nwell 0.6 [expr {$vref_rail_y - 0.5}] 7.8 [expr {$switch_y + 2.9}]
tap n 1.0 $vref_rail_y 7.0 $vref_rail_y
hbar m1 $vref_rail_y 0 7.0 1.0

set switch_gate_y [strapped_row MSW switch_finger $switch_fingers $switch_x $switch_pitch $switch_y \
    $vref_rail_y {-1.0 0 1.0}]
hbar m2 $switch_y 0 [expr {$switch_x + ($switch_fingers - 1) * $switch_pitch + 0.6}] $vref_sw_strap

set gate_via_x [expr {$en_n_riser_x - 0.5}]
hbar m1 $switch_gate_y [expr {$switch_x - 0.3}] $gate_via_x $strip_width
via1 $gate_via_x $switch_gate_y
hbar m2 $switch_gate_y $gate_via_x $en_n_riser_x 0.3
riser $en_n_riser_x $switch_gate_y $track(en_n)
lappend reach(en_n) $en_n_riser_x

# Timer rows

rect nwell $timer_left 26.4 $timer_right [expr {$timer_rail_y + 0.55}]
tap n [expr {$timer_left + 0.4}] $timer_rail_y [expr {$timer_right - 0.4}] $timer_rail_y
tap p [expr {$timer_left + 0.3}] $vss_rail_y [expr {$bottom_plate_x + 0.3}] $vss_rail_y

foreach {row rail rail_y} [list $pmos_row vdda $timer_rail_y $nmos_row vss $vss_rail_y] {
    foreach {device cell orient x y nets} $row {
        place $device $cell $orient $x $y
        set shift [expr {[dict exists $strip_shift $cell] ? [dict get $strip_shift $cell] : 0}]
        dict for {which net} $nets {
            lassign [terminal $device $which] terminal_x terminal_y
            if {$net eq $rail} {
                if {$orient == 0} {
                    vbar m1 $terminal_x $terminal_y $rail_y $strip_width
                } else {
                    rect m1 [expr {$terminal_x - 0.2}] $terminal_y [expr {$terminal_x + 0.2}] $rail_y
                }
                continue
            }
            if {$orient == 0 && $which ne "gate"} {
                set terminal_x [expr {$terminal_x + ($which eq "left" ? -$shift : $shift)}]
            }
            net_column $net $terminal_x $terminal_y
        }
    }
}

# MSPF's drain reaches vss through its track
vbar m1 $vss_drop_x $track(vss) $vss_rail_y $strip_width
via1 $vss_drop_x $track(vss)
lappend reach(vss) $vss_drop_x

# Timing capacitor, clear of the rows: vss on its bottom plate, vt down to its top plate

box values 0 0 0 0
getcell kird_pwr_ct child 0 0 parent [fmt [expr {$cap_left - $cap_x1}]]um [fmt [expr {$cap_top - $cap_y2}]]um
set cap_right [expr {$cap_left + $cap_x2 - $cap_x1}]

set plate_y [expr {$cap_top - 1.0}]
rect m3 [expr {$cap_right - 0.5}] [expr {$plate_y - 0.3}] [expr {$bottom_plate_x + 0.3}] [expr {$plate_y + 0.3}]
via2 $bottom_plate_x $plate_y
vbar m2 $bottom_plate_x $plate_y $vss_rail_y 0.3
via1 $bottom_plate_x $vss_rail_y

# Other third metal keeps 1.34 um from the capacitor, so vt lands on fourth metal above the n row's rail.
set landing_y [expr {$cap_top + 1.45}]
vbar m3 $vt_riser_x $landing_y $track(vt) 0.3
via2 $vt_riser_x $track(vt)
via3 $vt_riser_x $landing_y
vbar m4 $vt_riser_x [expr {$cap_top - 1.2}] $landing_y 0.4
lappend reach(vt) $vt_riser_x

# Tracks, the port nets running on to the right edge. Nothing inside uses en, so its
# track is only a stub for the pin.

foreach net $channel_nets {
    set left [expr {[::tcl::mathfunc::min {*}$reach($net) $block_right] - 0.2}]
    set right [expr {[::tcl::mathfunc::max {*}$reach($net) 0] + 0.2}]
    if {$net in {vbp done en_n en}} {
        set right $block_right
    }
    if {$net eq "en"} {
        set left [expr {$block_right - 1.2}]
    }
    hbar m2 $track($net) $left $right $track_width
}

# Ports

label_at vdd m1 0.3 $vdd_rail_y
label_at vdda m2 0.3 $header_y
label_at vref m1 0.3 $vref_rail_y
label_at vref_sw m2 0.3 $switch_y
label_at vss m1 [expr {$bottom_plate_x + 0.1}] $vss_rail_y
foreach net {vbp en en_n done} {
    label_at $net m2 [expr {$block_right - 0.2}] $track($net)
}

select top cell
puts "kird_pwr bounding box (um): [lmap value [box values] {expr {$value / 200.0}}]"
gds write kird_pwr
quit -noprompt
