# kird_bias: layout of the beta-multiplier, placed from the kit's device generators

# Finger cells
#   cell         generator                     w     l     gate contact
set finger_table {
    core_n       sky130_fd_pr__nfet_01v8       5     2     top
    core_p       sky130_fd_pr__pfet_01v8       2     4     bottom
    kick_p       sky130_fd_pr__pfet_01v8_lvt   1     1     bottom
    long_n       sky130_fd_pr__nfet_01v8       1     20    bottom
    long_n_up    sky130_fd_pr__nfet_01v8       1     20    top
    start_n      sky130_fd_pr__nfet_01v8       1     4     top
    short_n      sky130_fd_pr__nfet_01v8       1     2     top
    reset_n      sky130_fd_pr__nfet_01v8       1     0.5   top
}

# NMOS pair: three rows of six two-finger units between dummy fingers. MN1's two units
# sit in the middle of the middle row, so both devices share one centroid.
set nmos_rows {
    {B B B B B B}
    {B B A A B B}
    {B B B B B B}
}

# Mirror row, left to right
set pmos_row {dummy MP1_1 MP2A MP2B MP1_0 dummy}

# Rs: series units from ns down to vss
set rs_units 6
set rs_width 1.0
set rs_length 34.8

# Pitches and wire sizes (um)
set nmos_pitch   2.9
set pmos_pitch   4.9
set row_pitch    6.8
set rs_pitch     1.48
set track_width  0.26
set strip_width  0.23
set rail_width   0.6

source [file join [file dirname [info script]] draw.tcl]

proc track {y x1 x2} {
    hbar m2 $y [expr {$x1 - 0.13}] [expr {$x2 + 0.13}] $::track_width
}

# Both strips of a dummy to its rail, and its gate to them by the outer strip
proc tie_dummy {slot left_x right_x rail_y far_y near_y gate_x gate_y} {
    set outer_x [expr {$slot == 0 ? $left_x : $right_x}]
    vbar m1 $left_x $rail_y $far_y $::strip_width
    vbar m1 $right_x $rail_y $far_y $::strip_width
    vbar m1 $outer_x $near_y $gate_y $::strip_width
    hbar m1 $gate_y $outer_x $gate_x $::strip_width
}

# Via stack from first to third metal
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# Finger cells and the Rs unit

finger_cells kird_bias $finger_table

resistor_cell kird_bias_rs $rs_width $rs_length

cellname create kird_bias
load kird_bias

# Heights (um): NMOS rows from the bottom, then the start-up rows, the mirror row and vdda
set rail_y(0)  -3.3
set start_low  18.2
set start_high 22.0
set start_rail 23.1
set well_bottom 23.85
set pmos_y     25.4
set vdda_y     27.1
set well_top   27.6
set rs_top     -4.8

for {set row 0} {$row < 3} {incr row} {
    set row_y($row) [expr {$row * $row_pitch}]
    set rail_y([expr {$row + 1}]) [expr {$row_y($row) + 3.5}]
    set track(ng,$row)  [expr {$row_y($row) + 2.775}]
    set track(vbp,$row) [expr {$row_y($row) + 1.2}]
    set track(ns,$row)  [expr {$row_y($row) - 1.2}]
}

# Channel between the start-up rows
set channel(vbp)   19.6
set channel(kick)  20.15
set channel(sense) 20.7

# Columns (um)
set block_left  -0.6
set nmos_first  1.45
set pmos_first  2.45
set array_right 40.8
set start_right 41.8
set ns_x        2.0
set vbp_x       24.0
set rs_centre   [expr {$nmos_first + 6.5 * $nmos_pitch}]

# Start-up devices: cell, gate centre and row
set startup_devices {
    MSP   core_p     35.0   pmos
    MKP   kick_p     39.6   pmos
    MSD1  long_n     10.45  high
    MSD2  long_n     31.35  high
    MKN   start_n    2.45   low
    MSU   short_n    6.35   low
    MSA2  start_n    10.25  low
    MSA1  start_n    15.15  low
    MSD3  long_n_up  31.35  low
    MRS   reset_n    18.295 low
    MRG   reset_n    19.685 low
}

# Wells, rails and taps

rect nwell -1.0 $well_bottom 41.6 $well_top
tap n -0.5 $vdda_y 41.0 $vdda_y
# Rails start at the spine's outer edge, so that its local interconnect ends inside theirs
set rail_left [expr {$block_left - 0.3}]
for {set rail 0} {$rail <= 3} {incr rail} {
    tap p $rail_left $rail_y($rail) [expr {$rail == 3 ? $start_right : $array_right}] $rail_y($rail)
}
tap p $rail_left $start_rail $start_right $start_rail

# The spine joins the rails on the left. Each piece stops short of the rails, whose contacts run into it.
set spine_ends [list [expr {$rs_top - ($rs_units - 1) * $rs_pitch - 0.3}] \
    $rail_y(0) $rail_y(1) $rail_y(2) $rail_y(3) $start_rail]
for {set index 0} {$index < [llength $spine_ends] - 1} {incr index} {
    set low [lindex $spine_ends $index]
    tap p $block_left $low $block_left [lindex $spine_ends [expr {$index + 1}]] 0.6
}

# NMOS pair

for {set row 0} {$row < 3} {incr row} {
    set slots [list dummy]
    foreach unit [lindex $nmos_rows $row] {
        lappend slots ${unit}a ${unit}b
    }
    lappend slots dummy
    set count(A) 0
    set count(B) 0
    set y $row_y($row)
    set slot 0
    foreach role $slots {
        set x [expr {$nmos_first + $slot * $nmos_pitch}]
        if {$role eq "dummy"} {
            set instance MD_n${row}_$slot
        } else {
            set device [expr {[string index $role 0] eq "A" ? "MN1" : "MN2"}]
            set instance ${device}_$row$slot
        }
        place $instance core_n 0 $x $y
        lassign [terminal $instance gate] gate_x gate_y
        lassign [terminal $instance left] left_x strip_y
        lassign [terminal $instance right] right_x strip_y
        set strip_top [expr {$y + 2.5}]
        set strip_bottom [expr {$y - 2.5}]

        if {$role eq "dummy"} {
            # Gate and both strips of a dummy go to the rail below
            tie_dummy $slot $left_x $right_x $rail_y($row) $strip_top $strip_bottom $gate_x $gate_y
            incr slot
            continue
        }

        # The two fingers of a unit face each other with their drains
        if {[string index $role 1] eq "a"} {
            set drain_x $right_x
            set source_x $left_x
        } else {
            set drain_x $left_x
            set source_x $right_x
        }
        via1 $gate_x $gate_y
        if {$device eq "MN1"} {
            vbar m1 $drain_x $strip_top $gate_y $strip_width
            hbar m1 $gate_y $drain_x $gate_x $strip_width
            vbar m1 $source_x $rail_y($row) $strip_top $strip_width
        } else {
            via1 $drain_x $track(vbp,$row)
            via1 $source_x $track(ns,$row)
        }
        incr slot
    }
    set last_x [expr {$nmos_first + ($slot - 1) * $nmos_pitch}]
    track $track(ng,$row) [expr {$nmos_first + $nmos_pitch}] [expr {$last_x - $nmos_pitch}]
    track $track(vbp,$row) [expr {$nmos_first + 1.755}] [expr {$last_x - 1.755}]
    track $track(ns,$row) $ns_x [expr {$last_x - 1.755}]
}

# Mirror row in the n-well

set slot 0
foreach device $pmos_row {
    set x [expr {$pmos_first + $slot * $pmos_pitch}]
    set instance [expr {$device eq "dummy" ? "MD_p$slot" : $device}]
    place $instance core_p 0 $x $pmos_y
    lassign [terminal $instance gate] gate_x gate_y
    lassign [terminal $instance left] left_x strip_y
    lassign [terminal $instance right] right_x strip_y
    set strip_top [expr {$pmos_y + 1.0}]
    set strip_bottom [expr {$pmos_y - 1.0}]
    if {$device eq "dummy"} {
        tie_dummy $slot $left_x $right_x $vdda_y $strip_bottom $strip_bottom $gate_x $gate_y
        incr slot
        continue
    }

    # Drains point to the centre of the row
    if {$slot < 3} {
        set drain_x $right_x
        set source_x $left_x
    } else {
        set drain_x $left_x
        set source_x $right_x
    }
    vbar m1 $source_x $strip_bottom $vdda_y $strip_width
    via1 $gate_x $gate_y
    if {[string match MP1* $device]} {
        vbar m1 $drain_x $strip_bottom $gate_y $strip_width
        hbar m1 $gate_y $drain_x $gate_x $strip_width
    }
    incr slot
}
set pmos_gate_y $gate_y

# ng leaves the two MP2 drains at the row's centre.
# Joins under a via are 0.4 um wide: at the strip width, the via's pad leaves 10 nm notches
# against the strips that break the metal spacing rule.
lassign [terminal MP2A right] x2 y
lassign [terminal MP2B left] x3 y
hbar m1 $pmos_y $x2 $x3 0.4
set ng_x [expr {($x2 + $x3) / 2.0}]
stack $ng_x $pmos_y

# Start-up devices

set row_of [dict create pmos $pmos_y high $start_high low $start_low]
foreach {device cell x row} $startup_devices {
    place $device $cell 0 $x [dict get $row_of $row]
}

lassign [terminal MSP left] x y
vbar m1 $x [expr {$pmos_y - 1.0}] $vdda_y $strip_width
lassign [terminal MKP right] x y
vbar m1 $x [expr {$pmos_y - 0.5}] $vdda_y $strip_width
lassign [terminal MSP gate] x y
via1 $x $y
lassign [terminal MP1_1 gate] first_x y
track $pmos_gate_y $first_x $x

# sense runs from MSP's drain under MKP to its gate, kick leaves MKP's drain
lassign [terminal MSP right] sense_x y
set sense_y [expr {$pmos_y - 1.3}]
vbar m1 $sense_x [expr {$pmos_y - 1.0}] $sense_y $strip_width
lassign [terminal MKP gate] gate_x gate_y
hbar m1 $sense_y $sense_x $gate_x $strip_width
vbar m1 $gate_x $sense_y $gate_y $strip_width
stack $sense_x $sense_y
lassign [terminal MKP left] kick_x y
stack $kick_x $pmos_y

# sd1, sa, sense and the reset's vss join neighbouring strips, sd2 drops from MSD2 to MSD3 on the right
foreach {left right y} [list MSD1 MSD2 $start_high MSA2 MSA1 $start_low MSA1 MRS $start_low MRS MRG $start_low] {
    lassign [terminal $left right] x1 y1
    lassign [terminal $right left] x2 y2
    hbar m1 $y $x1 $x2 $strip_width
}
lassign [terminal MSD2 right] x y
vbar m1 $x [expr {$start_low - 0.5}] [expr {$start_high + 0.5}] $strip_width

# vss
foreach {device side} {MKN left MSD3 left MRS right MRG left} {
    lassign [terminal $device $side] x y
    vbar m1 $x $rail_y(3) [expr {$start_low + 0.5}] $strip_width
}

# Power-down reset: MRG's drain takes the ng track, and en_n leaves both gates on a metal 3
# riser to the top edge
lassign [terminal MRS gate] x1 gate_y
lassign [terminal MRG gate] x2 gate_y
hbar m1 $gate_y $x1 $x2 $strip_width
set en_n_x [expr {($x1 + $x2) / 2.0}]
stack $en_n_x $gate_y
vbar m3 $en_n_x $gate_y $well_top 0.3
lassign [terminal MRG right] ng_reset_x y
via1 $ng_reset_x $start_low

# vbp: one column from each upper gate through the channel to the gate below it
set vbp_columns {}
foreach {upper lower} {MSD1 MSA2 MSD2 MSD3} {
    lassign [terminal $upper gate] upper_x upper_y
    lassign [terminal $lower gate] lower_x lower_y
    set x [expr {($upper_x + $lower_x) / 2.0}]
    vbar m1 $x $lower_y $upper_y $strip_width
    via1 $x $channel(vbp)
    lappend vbp_columns $x
}
lassign [terminal MSA1 gate] x y
column $x $y $channel(vbp)
track $channel(vbp) [lindex $vbp_columns 0] [lindex $vbp_columns end]

# sense and kick
lassign [terminal MSD1 left] sense_left y
column $sense_left [expr {$start_high - 0.5}] $channel(sense)
lassign [terminal MKN gate] x y
column $x $y $channel(sense)
lassign [terminal MSA1 right] x y
column $x [expr {$start_low + 0.5}] $channel(sense)
track $channel(sense) $sense_left $sense_x

lassign [terminal MKN right] kick_left y
column $kick_left [expr {$start_low + 0.5}] $channel(kick)
lassign [terminal MSU gate] x y
column $x $y $channel(kick)
track $channel(kick) $kick_left $kick_x

# ng from MSU and MSA2 to the ng riser, vdda from the rail down to MSU's drain
lassign [terminal MSU right] x1 y
lassign [terminal MSA2 left] x2 y
hbar m1 $start_low $x1 $x2 0.4
set x [expr {($x1 + $x2) / 2.0}]
via1 $x $start_low
hbar m2 $start_low [expr {min($x, $ng_x)}] $ng_reset_x $track_width
lassign [terminal MSU left] vdda_x y
stack $vdda_x $start_low

# Rs, a serpentine of units below the array

set rs_pad_x [expr {$rs_length / 2.0 + 1.0}]
for {set unit 1} {$unit <= $rs_units} {incr unit} {
    set unit_y($unit) [expr {$rs_top - ($unit - 1) * $rs_pitch}]
    box values 0 0 0 0
    getcell kird_bias_rs 90 child 0 0 parent [fmt $rs_centre]um [fmt $unit_y($unit)]um
    identify RS$unit
}
for {set unit 1} {$unit < $rs_units} {incr unit} {
    set side [expr {$unit % 2 ? 1 : -1}]
    vbar m1 [expr {$rs_centre + $side * $rs_pad_x}] $unit_y($unit) $unit_y([expr {$unit + 1}]) 0.5
}
set bottom_y $unit_y($rs_units)
hbar m1 $bottom_y $block_left [expr {$rs_centre - $rs_pad_x}] 0.5

# Risers

riser $ng_x $track(ng,0) $pmos_y
foreach y [list $track(ng,1) $track(ng,2) $start_low] {
    via2 $ng_x $y
}
riser $vbp_x $track(vbp,0) $pmos_gate_y
foreach y [list $track(vbp,1) $track(vbp,2) $channel(vbp)] {
    via2 $vbp_x $y
}
riser $ns_x $rs_top $track(ns,2)
via1 $ns_x $rs_top
foreach y [list $track(ns,0) $track(ns,1)] {
    via2 $ns_x $y
}
riser $vdda_x $start_low $vdda_y
via1 $vdda_x $vdda_y
riser $sense_x $channel(sense) $sense_y
riser $kick_x $channel(kick) $pmos_y

# Ports and inner nets

label_at vdda m1 0.5 $vdda_y
label_at vss m1 $block_left 0.0
label_at vbp m3 $vbp_x 22.5
label_at en_n m3 $en_n_x 27.0
label_at ng m3 $ng_x 22.5
label_at ns m3 $ns_x 5.0
label_at sense m2 30.0 $channel(sense)
label_at kick m2 30.0 $channel(kick)

select top cell
puts "kird_bias bounding box (um): [lmap value [box values] {expr {$value / 200.0}}]"
gds write kird_bias
quit -noprompt
