# Matched attenuator resistors of kird_att, drawn as one row of res_high_po units

# Groups from the centre outward: units per side, parallel strings, the edge of the group where
# each string takes its tap, and far-end net per side. Every group is mirrored about the centre,
# but an odd count on both sides leaves one split pair at the group's inner edge. Ri1 goes first,
# so that pair sits at the centre.
#   group  canh canl  strings  tap    far_h  far_l
set groups {
    {ri1   11   11    1        outer  vss    vref_sw}
    {rt     6    6    1        outer  canh   canl}
    {rb     6    6    2        outer  vss    vss}
    {ri2   72   72    1        inner  vss    vhys}
}
set taps {h taph l tapl}
set dummies 1
set ports {canh canl vref_sw vhys taph tapl vss}

# Unit and drawing rules (um)
set unit_width 1.0
set unit_length 76
set pitch 1.48
set wire 0.32
set track_pitch 0.5
set track_offset 0.4
set ring_edge 0.13
set ring_band 0.93
set ring_diff 0.41
set ring_gap 0.3
set side_gap 0.8
set tie_pitch 5.0

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Unit cell from the kit generator
load kird_att_unit
box values 0 0 0 0
set unit [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
    [list w $unit_width l $unit_length wmax $unit_width guard 0]]
sky130::sky130_fd_pr__res_high_po_0p35_draw $unit
select top cell
set unit_half_height [expr {[lindex [box values] 3] / 200.0}]
set pad_reach [expr {$unit_half_height - 1.0}]

# Slot order: each group split about the centre, canh and canl units alternating
set left_slots {}
set right_slots {}
foreach group $groups {
    lassign $group name count_h count_l strings
    set pairs [dict create h [expr {$count_h / 2}] l [expr {$count_l / 2}]]
    set right {}
    set left {}
    if {$count_h % 2 && $count_l % 2} {
        lappend right h
        lappend left l
    } elseif {$count_h % 2} {
        lappend right h
    } elseif {$count_l % 2} {
        lappend right l
    }
    set kind [expr {[lindex $right end] eq "h" ? "l" : "h"}]
    while {[dict get $pairs h] + [dict get $pairs l] > 0} {
        if {[dict get $pairs $kind] == 0} {
            set kind [expr {$kind eq "h" ? "l" : "h"}]
        }
        lappend right $kind
        lappend left $kind
        dict incr pairs $kind -1
        set kind [expr {$kind eq "h" ? "l" : "h"}]
    }
    foreach side $right {lappend right_slots [list $name $side]}
    foreach side $left {lappend left_slots [list $name $side]}
}
for {set index 0} {$index < $dummies} {incr index} {
    lappend right_slots {dummy -}
    lappend left_slots {dummy -}
}
set columns [concat [lreverse $left_slots] $right_slots]
set centre [llength $left_slots]
set column_count [llength $columns]

# Strings, each starting at its tap on top of its first unit, so every tap is in the top channel.
# With the tap at the outer edge a string runs left to right, or inward from the array edge when
# it lies right of the centre. With the tap at the inner edge it runs outward on both sides, and
# its link across the centre starts at the array's left end. Ri2 is drawn that way: with an even
# count per side its link runs in the top channel, where it would pass under the inner groups' taps.
set top_net {}
set bottom_net {}
set instance_name {}
for {set column 0} {$column < $column_count} {incr column} {
    lappend top_net vss
    lappend bottom_net vss
    lappend instance_name dummy_$column
}
foreach group $groups {
    lassign $group name count_h count_l strings tap_edge far_h far_l
    foreach side {h l} count [list $count_h $count_l] far [list $far_h $far_l] {
        if {$count % $strings} {
            error "$name$side: $count units do not split into $strings strings"
        }
        set units {}
        for {set column 0} {$column < $column_count} {incr column} {
            if {[lindex $columns $column] eq [list $name $side]} {lappend units $column}
        }
        set length [expr {$count / $strings}]
        for {set string 0} {$string < $strings} {incr string} {
            set members [lrange $units [expr {$string * $length}] [expr {($string + 1) * $length - 1}]]
            set left {}
            set right {}
            foreach column $members {
                if {$column < $centre} {lappend left $column} else {lappend right $column}
            }
            if {$tap_edge eq "inner"} {
                set left [lreverse $left]
            } elseif {![llength $left]} {
                set right [lreverse $right]
            }
            set chain [concat $left $right]
            set label [expr {$strings > 1 ? "$name$side[string index abcdefgh $string]" : "$name$side"}]
            set previous [dict get $taps $side]
            set entry top
            for {set position 0} {$position < $length} {incr position} {
                set column [lindex $chain $position]
                set next [expr {$position == $length - 1 ? $far : "${label}_$position"}]
                if {$entry eq "top"} {
                    lset top_net $column $previous
                    lset bottom_net $column $next
                    set entry bottom
                } else {
                    lset bottom_net $column $previous
                    lset top_net $column $next
                    set entry top
                }
                lset instance_name $column ${label}_$position
                set previous $next
            }
        }
    }
}

# Track packing from the left edge
proc pack {spans} {
    set order [lsort -integer -index 1 [lmap net [dict keys $spans] {
        list $net [lindex [dict get $spans $net] 0]
    }]]
    set track_ends {}
    set track_of [dict create]
    foreach item $order {
        lassign $item net start
        set track 0
        while {$track < [llength $track_ends] && [lindex $track_ends $track] >= $start} {
            incr track
        }
        if {$track == [llength $track_ends]} {
            lappend track_ends 0
        }
        lset track_ends $track [lindex [dict get $spans $net] 1]
        dict set track_of $net $track
    }
    return [list $track_of [llength $track_ends]]
}

# Pin spans per channel
foreach channel {top bottom} {
    set spans [dict create]
    set nets [set ${channel}_net]
    for {set column 0} {$column < $column_count} {incr column} {
        set net [lindex $nets $column]
        if {$net eq "vss"} continue
        if {[dict exists $spans $net]} {
            dict set spans $net [list [lindex [dict get $spans $net] 0] $column]
        } else {
            dict set spans $net [list $column $column]
        }
    }
    set ${channel}_spans $spans
}
foreach net [dict keys $top_spans] {
    if {[dict exists $bottom_spans $net]} {
        error "net $net has pins in both channels"
    }
}
lassign [pack $bottom_spans] bottom_tracks bottom_track_count

# Tap tracks sit between vss shields, above the nets that stay clear of the tap columns. A net
# that passes over a tap column goes above the taps instead, so no tap stub crosses it. We keep
# the taps this clean because vhys steps by 1.2 V when IDLE changes, and a CANL Ri2 wire beside
# taph kicks it against the decision long before the string's own feedback reaches tapl.
set tap_nets [dict values $taps]
set tap_columns {}
for {set column 0} {$column < $column_count} {incr column} {
    if {[lindex $top_net $column] in $tap_nets} {lappend tap_columns $column}
}
set below [dict create]
set above [dict create]
dict for {net span} $top_spans {
    if {$net in $tap_nets} continue
    lassign $span start stop
    set zone below
    foreach column $tap_columns {
        if {$column >= $start && $column <= $stop} {set zone above}
    }
    dict set $zone $net $span
}
lassign [pack $below] top_tracks track
set shield_tracks [list $track]
foreach net $tap_nets {
    dict set top_tracks $net [incr track]
    lappend shield_tracks [incr track]
}
lassign [pack $above] above_tracks above_count
set top_track_count [expr {$track + 1 + $above_count}]
dict for {net above_track} $above_tracks {
    dict set top_tracks $net [expr {$track + 1 + $above_track}]
}

# Floor plan
set channel_depth(top) [expr {$track_offset + ($top_track_count - 1) * $track_pitch + $wire / 2 + $ring_gap}]
set channel_depth(bottom) [expr {$track_offset + ($bottom_track_count - 1) * $track_pitch + $wire / 2 + $ring_gap}]
set row_y [expr {$ring_band + $channel_depth(bottom) + $unit_half_height}]
set first_x [expr {$ring_band + $side_gap + $unit_width / 2}]
set width [expr {2 * ($ring_band + $side_gap) + $unit_width + ($column_count - 1) * $pitch}]
set height [expr {$row_y + $unit_half_height + $channel_depth(top) + $ring_band}]
set width [expr {ceil($width / 0.01) * 0.01}]
set height [expr {ceil($height / 0.01) * 0.01}]

load kird_att
for {set column 0} {$column < $column_count} {incr column} {
    set x [expr {$first_x + $column * $pitch}]
    box values 0 0 0 0
    getcell kird_att_unit child 0 0 parent [grid $x]um [grid $row_y]um
    identify [lindex $instance_name $column]
}

# Substrate tap ring on vss, inset by the implant overhang
set outer_x [expr {$width - $ring_edge}]
set outer_y [expr {$height - $ring_edge}]
set inner_x [expr {$width - $ring_band}]
set inner_y [expr {$height - $ring_band}]
foreach layer {locali metal1} {
    rect $layer $ring_edge $ring_edge $outer_x $ring_band
    rect $layer $ring_edge $inner_y $outer_x $outer_y
    rect $layer $ring_edge $ring_edge $ring_band $outer_y
    rect $layer $inner_x $ring_edge $outer_x $outer_y
}
set diff_low [expr {$ring_edge + $ring_diff}]
rect psd $ring_edge $ring_edge $outer_x $diff_low
rect psd $ring_edge [expr {$height - $diff_low}] $outer_x $outer_y
rect psd $ring_edge $ring_edge $diff_low $outer_y
rect psd [expr {$width - $diff_low}] $ring_edge $outer_x $outer_y
set contact_low [expr {$ring_edge + 0.12}]
set contact_high [expr {$diff_low - 0.12}]
set contact_right [expr {$width - $contact_low}]
set contact_top [expr {$height - $contact_low}]
rect psc $contact_low $contact_low $contact_right $contact_high
rect psc $contact_low [expr {$height - $contact_high}] $contact_right $contact_top
rect psc $contact_low $contact_low $contact_high $contact_top
rect psc [expr {$width - $contact_high}] $contact_low $contact_right $contact_top

# Ring ties between li and metal1
set tie_low [expr {$ring_band - 0.34}]
set tie_high [expr {$ring_band - 0.08}]
set tie_start [expr {$ring_band + 0.5}]
set ties_x [expr {int(($width - 2 * $tie_start) / $tie_pitch)}]
for {set index 0} {$index <= $ties_x} {incr index} {
    set x [expr {$tie_start + $index * ($width - 2 * $tie_start) / $ties_x}]
    rect viali [expr {$x - 0.13}] $tie_low [expr {$x + 0.13}] $tie_high
    rect viali [expr {$x - 0.13}] [expr {$height - $tie_high}] [expr {$x + 0.13}] [expr {$height - $tie_low}]
}
set ties_y [expr {int(($height - 2 * $tie_start) / $tie_pitch)}]
for {set index 0} {$index <= $ties_y} {incr index} {
    set y [expr {$tie_start + $index * ($height - 2 * $tie_start) / $ties_y}]
    rect viali $tie_low [expr {$y - 0.13}] $tie_high [expr {$y + 0.13}]
    rect viali [expr {$width - $tie_high}] [expr {$y - 0.13}] [expr {$width - $tie_low}] [expr {$y + 0.13}]
}

# Stubs from each unit end to its track, or to the ring for vss
set half_wire [expr {$wire / 2}]
foreach channel {top bottom} sign {1 -1} {
    set nets [set ${channel}_net]
    set tracks [set ${channel}_tracks]
    set pad [expr {$row_y + $sign * $pad_reach}]
    set edge [expr {$row_y + $sign * $unit_half_height}]
    for {set column 0} {$column < $column_count} {incr column} {
        set x [expr {$first_x + $column * $pitch}]
        set net [lindex $nets $column]
        if {$net eq "vss"} {
            set end [expr {$sign > 0 ? $height - $ring_band + $wire : $ring_band - $wire}]
        } else {
            set track_y [expr {$edge + $sign * ($track_offset + [dict get $tracks $net] * $track_pitch)}]
            set end [expr {$track_y + $sign * $half_wire}]
            rect via1 [expr {$x - $half_wire}] [expr {$track_y - $half_wire}] \
                [expr {$x + $half_wire}] [expr {$track_y + $half_wire}]
        }
        rect metal1 [expr {$x - $half_wire}] [expr {min($pad, $end)}] \
            [expr {$x + $half_wire}] [expr {max($pad, $end)}]
    }
}

# Tracks on metal2, ports labelled on them
set port_rects [dict create]
foreach channel {top bottom} sign {1 -1} {
    set spans [set ${channel}_spans]
    set tracks [set ${channel}_tracks]
    set edge [expr {$row_y + $sign * $unit_half_height}]
    dict for {net span} $spans {
        lassign $span start stop
        set track_y [expr {$edge + $sign * ($track_offset + [dict get $tracks $net] * $track_pitch)}]
        set overhang [expr {$start == $stop ? 0.6 : $half_wire}]
        set x1 [expr {$first_x + $start * $pitch - $overhang}]
        set x2 [expr {$first_x + $stop * $pitch + $overhang}]
        set y1 [expr {$track_y - $half_wire}]
        set y2 [expr {$track_y + $half_wire}]
        rect metal2 $x1 $y1 $x2 $y2
        if {$net in $ports} {
            dict set port_rects $net [list metal2 $x1 $y1 $x2 $y2]
        }
    }
}

# Tap shields across the whole channel, tied to the ring's sides
set top_edge [expr {$row_y + $unit_half_height}]
set tie_x [expr {($ring_edge + $ring_band) / 2}]
foreach shield $shield_tracks {
    set track_y [expr {$top_edge + $track_offset + $shield * $track_pitch}]
    set y1 [expr {$track_y - $half_wire}]
    set y2 [expr {$track_y + $half_wire}]
    rect metal2 [expr {$tie_x - $half_wire}] $y1 [expr {$width - $tie_x + $half_wire}] $y2
    rect via1 [expr {$tie_x - $half_wire}] $y1 [expr {$tie_x + $half_wire}] $y2
    rect via1 [expr {$width - $tie_x - $half_wire}] $y1 [expr {$width - $tie_x + $half_wire}] $y2
}
dict set port_rects vss [list metal1 $ring_edge $ring_edge $outer_x $ring_band]

foreach net $ports {
    if {![dict exists $port_rects $net]} {
        error "port $net has no wire"
    }
    lassign [dict get $port_rects $net] layer x1 y1 x2 y2
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $net center $layer
    port make [expr {[lsearch $ports $net] + 1}]
}

# Write
puts "kird_att: [format %.2f $width] x [format %.2f $height] um, $column_count columns,\
    tracks top $top_track_count bottom $bottom_track_count"
gds write kird_att
quit -noprompt
