# kird_gap: layout of the bus-idle timer, placed from the kit's device generators

# Finger cells
#   cell         generator                      w     l     gate contact
set finger_table {
    mirror_p     sky130_fd_pr__pfet_01v8        0.42  20    top
    comp_cap     sky130_fd_pr__pfet_01v8        5     20    top
    long_n       sky130_fd_pr__nfet_01v8        0.5   20    top
    tail_long    sky130_fd_pr__pfet_01v8        1     16    top
    tail_p       sky130_fd_pr__pfet_01v8        1     8     top
    load_p       sky130_fd_pr__pfet_01v8        0.42  8     top
    load_n       sky130_fd_pr__nfet_01v8        0.5   8     top
    pair_p       sky130_fd_pr__pfet_01v8        8     4     top
    pair_lvt     sky130_fd_pr__pfet_01v8_lvt    8     4     top
    switch_p     sky130_fd_pr__pfet_01v8        0.42  1     top
    switch_n     sky130_fd_pr__nfet_01v8        0.42  1     top
    logic_p      sky130_fd_pr__pfet_01v8        0.42  0.15  top
    logic_n      sky130_fd_pr__nfet_01v8        0.42  0.15  top
    wide_p       sky130_fd_pr__pfet_01v8        1     0.15  top
    output_p     sky130_fd_pr__pfet_01v8        0.84  0.15  top
    wide_n       sky130_fd_pr__nfet_01v8        1     0.15  top
    reset_n      sky130_fd_pr__nfet_01v8        1     2     top
    gain_n       sky130_fd_pr__nfet_01v8        0.42  0.5   top
}

# Resistor units, in one array of horizontal units from the bottom up
set unit_width  0.35
set unit_length 60
set rt_length   60
set rd_units    39
set rt_units    16
set unit_pitch  0.83
set unit_x      35.0
set first_unit_y 2.0
set pad_overhang 1.9
set pad_reach   [expr {$unit_length / 2.0 + $pad_overhang}]

# Timing capacitor CT: four plates in two by two, as in the schematic (um)
set cap_size  27.3
set cap_right 68.3
set cap_bottom 1.3

# Block and wiring (um)
set block_width  80.0
set strip_width  0.23
set track_width  0.38
set track_pitch  0.56
set track_margin 0.5
set row_gap      0.3
set riser_pitch  0.8
set riser_zone   70.0
set cap_clear    1.5
set port_x0      30.0
set port_pitch   2.0
set top_ports    {run sel[4] sel[3] sel[2] sel[1] sel[0] en en_n expired}
set inner_labels {vset vr vc vth}

source [file join [file dirname [info script]] draw.tcl]

# Rows from the bottom up. Turned fingers (90) have their left strip on top, their right
# strip below and their gate contact at the right side; their gates go down unless the row
# says up. Upright fingers take their strips down and their gate up.
#   item: device cell orient {nets}, tap kind net height direction, gap width, or break width
#   (a break also ends the row's n-well)
proc mirror_items {} {
    set groups {MU0 12 MU1 6 MU2 3 MU3 1 MU4 2}
    set gates {MU0 g0 MU1 g1 MU2 g2 MU3 g3 MU4 g4}
    set keyed {}
    foreach {group count} $groups {
        for {set index 0} {$index < $count} {incr index} {
            set name [expr {$count > 1 ? "X${group}\[$index\]" : "X$group"}]
            lappend keyed [list [expr {($index + 0.5) / $count}] $name [dict get $gates $group]]
        }
    }
    set keyed [lsort -real -index 0 $keyed]
    set items [list [list tap n vdda 20 up] [list XDUMMY_M0 mirror_p 90 {left vdda right vdda gate vdda}]]
    set reference 23
    set position 0
    foreach entry $keyed {
        lassign $entry key name gate
        lappend items [list "XMREF\[$reference\]" mirror_p 90 {left vdda right vr gate ng}]
        incr reference -1
        lappend items [list $name mirror_p 90 [list left vdda right vc gate $gate]]
        incr position
        if {$position % 8 == 0 && $position < 24} {
            lappend items [list tap n vdda 20 up]
        }
    }
    lappend items [list XDUMMY_M1 mirror_p 90 {left vdda right vdda gate vdda}] [list tap n vdda 20 up]
    return $items
}

proc cap_items {} {
    set items [list [list tap n vdda 20 up]]
    for {set index 0} {$index < 8} {incr index} {
        lappend items [list "XMCC\[$index\]" comp_cap 90 {left vdda right vdda gate ng}]
        if {$index == 3} {
            lappend items [list tap n vdda 20 up]
        }
    }
    lappend items [list tap n vdda 20 up]
    lappend items \
        {gap 0.3} \
        {XMPO mirror_p 90 {left vdda right ng gate pd1}} \
        {XMPD mirror_p 90 {left vdda right pd1 gate pd1}} \
        {XMH1 mirror_p 90 {left tcs right h1 gate vbp}} \
        {XMH2 mirror_p 90 {left h1 right h2 gate vbp}} \
        {XMH3 mirror_p 90 {left h2 right h3 gate vbp}} \
        {XMH4 mirror_p 90 {left h3 right h4 gate vbp}} \
        {XMAT tail_long 90 {left tas right tail_a gate vbp}} \
        {XMCT tail_p 90 {left tcs right tail_c gate vbp}} \
        {XMC6 load_p 90 {left vdda right y gate vbp}} \
        {tap n vdda 20 up} \
        {break 0.9} \
        {tap p vss 20 up} \
        {XMNA long_n 90 {left vss right xa1 gate xa1}} \
        {XMNB long_n 90 {left vss right xb1 gate xb1}} \
        {XMNA2 long_n 90 {left vss right pd1 gate xa1}} \
        {XMNB2 long_n 90 {left vss right ng gate xb1}} \
        {tap p vss 20 up}
    return $items
}

set pmos_items {
    {tap n vdda 6 down}
    {XMA1 pair_p 0 {left tail_a right xa1 gate vset}}
    {XMA2 pair_p 0 {left tail_a right xb1 gate vr}}
    {gap 0.5}
    {XMC1 pair_lvt 0 {left tail_c right xa gate vc}}
    {XMC2 pair_lvt 0 {left tail_c right o2 gate vth}}
    {gap 0.5}
    {tap n vdda 6 down}
    {XMNG switch_p 0 {left ng right vdda gate on}}
    {XMSP0 switch_p 0 {left g0 right vdda gate sel[0]}}
    {XMSP1 switch_p 0 {left g1 right vdda gate sel[1]}}
    {XMSP2 switch_p 0 {left g2 right vdda gate sel[2]}}
    {XMSP3 switch_p 0 {left g3 right vdda gate sel[3]}}
    {XMSP4 switch_p 0 {left g4 right vdda gate sel[4]}}
    {XMHW switch_p 0 {left o2 right h4 gate y}}
    {XMYP switch_p 0 {left y right vdda gate on}}
    {tap n vdda 6 down}
    {XMONP1 logic_p 0 {left on_n right vdda gate en}}
    {XMONP2 logic_p 0 {left on_n right vdda gate sel[4]}}
    {XMONIP logic_p 0 {left on right vdda gate on_n}}
    {XMRSP1 logic_p 0 {left rst right vdda gate run}}
    {XMRSP2 logic_p 0 {left rst right vdda gate on}}
    {XMCS wide_p 0 {left tcs right vdda gate on_n}}
    {XMEP1 output_p 0 {left ex1 right vdda gate on_n}}
    {XMEP2 output_p 0 {left expired right ex1 gate y}}
    {XMAS wide_p 0 {left tas right vdda gate on_n}}
    {tap n vdda 6 down}
}

set nmos_items {
    {tap p vss 2 down}
    {XMSN0 switch_n 0 {left ng right g0 gate sel[0]}}
    {XMSN1 switch_n 0 {left ng right g1 gate sel[1]}}
    {XMSN2 switch_n 0 {left ng right g2 gate sel[2]}}
    {XMSN3 switch_n 0 {left ng right g3 gate sel[3]}}
    {XMSN4 switch_n 0 {left ng right g4 gate sel[4]}}
    {XMOC switch_n 0 {left o2 right vss gate on_n}}
    {tap p vss 2 down}
    {XMC3 load_n 0 {left xa right vss gate xa}}
    {XMC4 load_n 0 {left o2 right vss gate xa}}
    {tap p vss 2 down}
    {XMRS reset_n 0 {left vc right vss gate rst}}
    {XMC5 gain_n 0 {left y right vss gate o2}}
    {XMDS wide_n 0 {left dbot right vss gate on}}
    {tap p vss 2 down}
    {XMONN1 logic_n 0 {left on_n right onx gate en}}
    {XMONN2 logic_n 0 {left onx right vss gate sel[4]}}
    {XMONIN logic_n 0 {left on right vss gate on_n}}
    {XMRSN1 logic_n 0 {left rst right rsx gate run}}
    {XMRSN2 logic_n 0 {left rsx right vss gate on}}
    {XMEN1 logic_n 0 {left expired right vss gate y}}
    {XMEN2 logic_n 0 {left expired right vss gate on_n}}
    {XMCL logic_n 0 {left expired right vss gate en_n}}
    {tap p vss 2 down}
}

#   row     items                  gate   gap    channel below  channel above
set rows [list \
    mirror  [mirror_items]         up     0.07   a              b \
    caps    [cap_items]            up     0.3    b              c \
    pmos    $pmos_items            up     0.4    c              d \
    nmos    $nmos_items            up     0.4    d              e]
set channels {a b c d e}

# Shifts that keep the rows' columns clear of each other in the channels between them
set row_shift {mirror 0 caps 0 pmos 1.0 nmos 28}

# Finger cells and the capacitor from the generators

finger_cells kird_gap $finger_table

# Bounds and terminals of each finger about its gate centre
set polarity [dict create]
set bounds [dict create]
foreach {cell generator width length contact} $finger_table {
    dict set polarity $cell [expr {[string match *pfet* $generator] ? "p" : "n"}]
    set finger [dict get $fingers $cell]
    load [dict get $finger name]
    select top cell
    lassign [lmap value [box values] {expr {$value / 200.0}}] x1 y1 x2 y2
    set x1 [expr {$x1 - [dict get $finger x]}]
    set x2 [expr {$x2 - [dict get $finger x]}]
    set y1 [expr {$y1 - [dict get $finger y]}]
    set y2 [expr {$y2 - [dict get $finger y]}]
    dict set bounds $cell 0 [list $x1 $y1 $x2 $y2]
    dict set bounds $cell 90 [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]]
}

proc item_bounds {item} {
    switch [lindex $item 0] {
        tap {
            set half [expr {[lindex $item 3] / 2.0 + 0.45}]
            return [list -0.45 -$half 0.45 $half]
        }
        gap - break {
            return [list 0 0 [lindex $item 1] 0]
        }
        default {
            return [dict get $::bounds [lindex $item 1] [lindex $item 2]]
        }
    }
}

proc terminal_offset {cell orient which} {
    set finger [dict get $::fingers $cell]
    switch $which {
        left  { set local [list [expr {-[dict get $finger strip]}] 0] }
        right { set local [list [dict get $finger strip] 0] }
        gate  { set local [list 0 [dict get $finger gate]] }
    }
    return [orient_point $orient {*}$local]
}

resistor_cell kird_gap_unit $unit_width $unit_length
resistor_cell kird_gap_rt $unit_width $rt_length

cellname create kird_gap_ct
load kird_gap_ct
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $cap_size l $cap_size nx 2 ny 2]]
select top cell
lassign [lmap value [box values] {expr {$value / 200.0}}] cap_x1 cap_y1 cap_x2 cap_y2
set cap_left [expr {$cap_right - ($cap_x2 - $cap_x1)}]
set cap_top [expr {$cap_bottom + $cap_y2 - $cap_y1}]
set cap_bar_y [expr {$cap_top + 0.75}]

# Resistor slots from the bottom up: RT spread evenly through RD, a dummy at each end. RD
# enters its first unit from the left, so every odd RD junction (vth, vset and dbot among
# them) is on the right, and RT enters from the right, so vr and its vss end are on the
# right too. RD runs from the top down, so vref_sw leaves high on the left edge.
set slots {dummy}
set rd_index [expr {$rd_units - 1}]
set rt_index 0
set total [expr {$rd_units + $rt_units}]
for {set position 1} {$position <= $total} {incr position} {
    if {int($position * $rt_units / $total) > int(($position - 1) * $rt_units / $total)} {
        lappend slots [list RT $rt_index]
        incr rt_index
    } else {
        lappend slots [list RD $rd_index]
        incr rd_index -1
    }
}
lappend slots dummy
set rd_taps [list 0 vref_sw 17 vth 23 vset $rd_units dbot]
set rt_taps {0 vr 16 vss}
set riser_taps {vth vset dbot vr vss}

proc junction_net {chain junction} {
    set taps [expr {$chain eq "RD" ? $::rd_taps : $::rt_taps}]
    if {[dict exists $taps $junction]} {
        return [dict get $taps $junction]
    }
    return [string tolower $chain]_$junction
}

set unit_ends {}
set unit_y {}
foreach slot $slots {
    lappend unit_y [expr {$first_unit_y + [llength $unit_y] * $unit_pitch}]
    if {$slot eq "dummy"} {
        lappend unit_ends {vss vss}
        continue
    }
    lassign $slot chain index
    set entry [junction_net $chain $index]
    set exit [junction_net $chain [expr {$index + 1}]]
    set entry_left [expr {($chain eq "RD") == ($index % 2 == 0)}]
    lappend unit_ends [expr {$entry_left ? [list $entry $exit] : [list $exit $entry]}]
}
set array_top [expr {[lindex $unit_y end] + $unit_width / 2}]
set left_pad [expr {$unit_x - $pad_reach}]
set right_pad [expr {$unit_x + $pad_reach}]

# Rows across: finger positions and the columns from their terminals to the channels.
# A column is {row channel side x dy net}, dy from the row's gate line.
set columns {}
set row_items [dict create]
foreach {row items gate_direction gap below above} $rows {
    set cursor [expr {0.6 + [dict get $row_shift $row]}]
    set placed_items {}
    foreach item $items {
        lassign [item_bounds $item] x1 y1 x2 y2
        set x [expr {$cursor - $x1}]
        set cursor [expr {$x + $x2 + $gap}]
        lappend placed_items [list $x $item]
        switch [lindex $item 0] {
            gap - break {}
            tap {
                lassign $item - kind net height direction
                set dy [expr {($direction eq "up" ? 1 : -1) * $height / 2.0}]
                set channel [expr {$direction eq "up" ? $above : $below}]
                lappend columns [list $row $channel [expr {$direction eq "up" ? "below" : "above"}] $x $dy $net]
            }
            default {
                lassign $item device cell orient nets
                dict for {which net} $nets {
                    lassign [terminal_offset $cell $orient $which] dx dy
                    if {$orient == 90} {
                        set up [expr {$which eq "left" || ($which eq "gate" && $gate_direction eq "up")}]
                    } else {
                        set up [expr {$which eq "gate"}]
                    }
                    if {$up} {
                        lappend columns [list $row $above below [expr {$x + $dx}] $dy $net]
                    } else {
                        lappend columns [list $row $below above [expr {$x + $dx}] $dy $net]
                    }
                }
            }
        }
    }
    dict set row_items $row $placed_items
    puts "kird_gap: row $row ends at x [format %.2f $cursor]"
    if {$cursor > $block_width} {
        error "row $row is wider than the block"
    }
}
# The top dummy's left end rises into channel a
lappend columns [list array a below $left_pad [lindex $unit_y end] vss]

# Nets of each channel, from below and from above
set channel_nets [dict create]
foreach name $channels {
    dict set channel_nets $name [dict create below {} above {}]
}
foreach column $columns {
    lassign $column row channel side x dy net
    set current [dict get $channel_nets $channel $side]
    if {$net ni $current} {
        dict set channel_nets $channel $side [concat $current [list $net]]
    }
}
proc channel_list {channel} {
    set nets [concat [dict get $::channel_nets $channel below] [dict get $::channel_nets $channel above]]
    return [lsort -unique $nets]
}

# Risers on third metal join a net's tracks. The capacitor keeps third metal away, so a riser
# that passes it goes in the zone on its right; the top ports have their own risers.
set port_riser [dict create]
foreach net $top_ports {
    dict set port_riser $net [expr {$port_x0 + [lsearch -exact $top_ports $net] * $port_pitch}]
}
set riser_nets [dict create]
foreach name $channels {
    foreach net [channel_list $name] {
        dict lappend riser_nets $net $name
    }
}
set zone_nets [list vss vc {*}$riser_taps {*}[channel_list a]]

proc mean_x {net} {
    set xs {}
    foreach column $::columns {
        if {[lindex $column 5] eq $net} {lappend xs [lindex $column 3]}
    }
    return [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
}

set riser_x [dict create]
set taken {}
set order [lsort -unique $zone_nets]
set order [concat vss vc [lsearch -all -inline -not -regexp $order {^(vss|vc)$}]]
foreach net [dict keys $riser_nets] {
    if {$net ni $order} {lappend order $net}
}
foreach net $order {
    set in_zone [expr {$net in $zone_nets}]
    if {!$in_zone && [llength [dict get $riser_nets $net]] < 2 && ![dict exists $port_riser $net]} continue
    if {[dict exists $port_riser $net]} {
        dict set riser_x $net [dict get $port_riser $net]
        continue
    }
    set candidates {}
    set goal [expr {$in_zone ? 0 : [mean_x $net]}]
    for {set slot 1} {$slot * $riser_pitch < $block_width - 0.5} {incr slot} {
        set x [expr {$slot * $riser_pitch}]
        if {$in_zone && $x < $riser_zone} continue
        if {$x in $taken} continue
        set near_port 0
        dict for {port port_x} $port_riser {
            if {abs($port_x - $x) < 0.7} {set near_port 1}
        }
        if {$near_port} continue
        lappend candidates [list [expr {abs($x - $goal)}] $x]
    }
    if {![llength $candidates]} {
        error "no riser slot for $net"
    }
    set x [lindex [lsort -real -index 0 $candidates] 0 1]
    lappend taken $x
    dict set riser_x $net $x
}

# Tracks: each net's span in a channel, packed within bands so that columns from below end
# under those from above: nets from below only, nets from both sides, nets from above only
proc pack_spans {spans} {
    set order [lsort -real -index 1 $spans]
    set ends {}
    set result [dict create]
    foreach span $order {
        lassign $span net low high
        set lane 0
        while {$lane < [llength $ends] && [lindex $ends $lane] > $low - 0.8} {
            incr lane
        }
        if {$lane == [llength $ends]} {lappend ends 0}
        lset ends $lane $high
        dict set result $net $lane
    }
    return [list $result [llength $ends]]
}

proc channel_clashes {name lanes} {
    set count 0
    foreach one $::columns {
        lassign $one row channel side x dy net
        if {$channel ne $name || $side ne "below"} continue
        foreach other $::columns {
            lassign $other other_row other_channel other_side other_x other_dy other_net
            if {$other_channel ne $name || $other_side ne "above" || $net eq $other_net} continue
            if {abs($other_x - $x) < 0.435 && [dict get $lanes $net] >= [dict get $lanes $other_net]} {
                incr count
            }
        }
    }
    return $count
}

# The supplies reach most channels from both sides, so each takes whichever band clashes least
foreach name $channels {
    set below [dict get $channel_nets $name below]
    set above [dict get $channel_nets $name above]
    set entries [dict create]
    foreach net [channel_list $name] {
        set xs {}
        foreach column $columns {
            if {[lindex $column 1] eq $name && [lindex $column 5] eq $net} {lappend xs [lindex $column 3]}
        }
        if {[dict exists $riser_x $net]} {lappend xs [dict get $riser_x $net]}
        set low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        set span($name,$net) [list $low $high]
        dict set entries $net [list $net $low $high]
    }
    set supplies [lmap net {vdda vss} {expr {[dict exists $entries $net] ? $net : [continue]}}]
    set choices {{}}
    foreach net $supplies {
        set next {}
        foreach choice $choices {
            foreach band {lowest low high top} {
                lappend next [concat $choice [list $net $band]]
            }
        }
        set choices $next
    }
    set best {}
    foreach choice $choices {
        set bands [dict create lowest {} 0 {} low {} 1 {} high {} 3 {} top {}]
        dict for {net entry} $entries {
            if {[dict exists $choice $net]} {
                set band [dict get $choice $net]
            } else {
                set band [expr {$net ni $above ? 0 : ($net ni $below ? 3 : 1)}]
            }
            dict lappend bands $band $entry
        }
        set offset 0
        set lanes [dict create]
        foreach band {lowest 0 low 1 high 3 top} {
            lassign [pack_spans [dict get $bands $band]] band_lanes count
            dict for {net lane} $band_lanes {
                dict set lanes $net [expr {$offset + $lane}]
            }
            incr offset $count
        }
        set score [list [channel_clashes $name $lanes] $offset]
        if {$best eq {} || [lindex $score 0] < [lindex $best 0 0] ||
                ([lindex $score 0] == [lindex $best 0 0] && [lindex $score 1] < [lindex $best 0 1])} {
            set best [list $score $lanes]
        }
    }
    lassign $best score lanes
    dict for {net lane} $lanes {
        set lane_of($name,$net) $lane
    }
    set track_count($name) [lindex $score 1]
}
puts "kird_gap: tracks per channel [lmap name $channels {set track_count($name)}]"

# Vertical floor plan
set y [expr {$array_top + 0.2}]
set index 0
foreach name $channels {
    foreach net [channel_list $name] {
        set track($name,$net) [expr {$y + $track_margin + $lane_of($name,$net) * $track_pitch}]
    }
    set y [expr {$y + 2 * $track_margin + (max($track_count($name), 1) - 1) * $track_pitch}]
    if {$index < [llength $rows] / 6} {
        set row [lindex $rows [expr {$index * 6}]]
        set low 0
        set high 0
        foreach entry [dict get $row_items $row] {
            lassign [item_bounds [lindex $entry 1]] x1 y1 x2 y2
            set low [expr {min($low, $y1)}]
            set high [expr {max($high, $y2)}]
        }
        set row_y($row) [expr {$y + $row_gap - $low}]
        set row_extent($row) [list $low $high]
        set y [expr {$row_y($row) + $high + $row_gap}]
    }
    incr index
}
set row_y(array) 0
set block_height [expr {ceil(($y + 0.4) * 10) / 10.0}]

# Columns that would cross on first metal
set clashes 0
foreach one $columns {
    lassign $one row channel side x dy net
    foreach other $columns {
        lassign $other other_row other_channel other_side other_x other_dy other_net
        if {$other_channel ne $channel || $net eq $other_net || abs($other_x - $x) >= 0.435} continue
        if {$side eq "below" && $other_side eq "above"} {
            if {$track($channel,$net) > $track($channel,$other_net) - 0.45} {
                puts "kird_gap: column clash in channel $channel at x [format %.2f $x]: $net from below, $other_net from above"
                incr clashes
            }
        } elseif {$side eq $other_side} {
            puts "kird_gap: columns too close in channel $channel at x [format %.2f $x]: $net and $other_net"
            incr clashes
        }
    }
}
if {$clashes} {
    error "column clashes"
}

cellname create kird_gap
load kird_gap

# Rows: fingers, taps and wells
foreach {row items gate_direction gap below above} $rows {
    set y $row_y($row)
    lassign $row_extent($row) low high
    set wells {}
    set well_start {}
    foreach entry [dict get $row_items $row] {
        lassign $entry x item
        lassign [item_bounds $item] x1 y1 x2 y2
        switch [lindex $item 0] {
            gap {}
            break {
                if {$well_start ne {}} {
                    lappend wells [list $well_start $well_end]
                    set well_start {}
                }
            }
            tap {
                lassign $item - kind net height direction
                set rail_width 0.3
                tap $kind $x [expr {$y - $height / 2.0}] $x [expr {$y + $height / 2.0}]
                if {$kind eq "n"} {
                    if {$well_start eq {}} {set well_start [expr {$x + $x1}]}
                    set well_end [expr {$x + $x2}]
                }
            }
            default {
                lassign $item device cell orient nets
                place $device $cell $orient $x $y
                if {[dict get $polarity $cell] eq "p"} {
                    if {$well_start eq {}} {set well_start [expr {$x + $x1}]}
                    set well_end [expr {$x + $x2}]
                }
            }
        }
    }
    if {$well_start ne {}} {
        lappend wells [list $well_start $well_end]
    }
    foreach well $wells {
        rect nwell {*}[lindex $well 0] [expr {$y + $low}] [lindex $well 1] [expr {$y + $high}]
    }
}

# Columns and tracks. Columns of one net that meet a track side by side share one via.
set riser_points [dict create]
foreach column $columns {
    lassign $column row channel side x dy net
    set track_y $track($channel,$net)
    vbar m1 $x [expr {$row_y($row) + $dy}] $track_y $strip_width
    set shared {}
    foreach via_x [expr {[info exists vias($channel,$net)] ? $vias($channel,$net) : {}}] {
        if {abs($via_x - $x) < 0.5} {set shared $via_x}
    }
    if {$shared eq {}} {
        via1 $x $track_y
        lappend vias($channel,$net) $x
    } else {
        hbar m1 $track_y $shared $x 0.26
    }
}
foreach name $channels {
    foreach net [channel_list $name] {
        lassign $span($name,$net) low high
        hbar m2 $track($name,$net) $low $high $track_width
        if {[dict exists $riser_x $net]} {
            via2 [dict get $riser_x $net] $track($name,$net)
            dict lappend riser_points $net $track($name,$net)
        }
    }
}

# Resistor array: links on tracks beside it, taps out to their risers on the right
for {set position 0} {$position < [llength $slots]} {incr position} {
    box values 0 0 0 0
    set slot [lindex $slots $position]
    set cell [expr {[lindex $slot 0] eq "RT" ? "kird_gap_rt" : "kird_gap_unit"}]
    getcell $cell 90 child 0 0 parent [fmt $unit_x]um [fmt [lindex $unit_y $position]]um
    identify [expr {$slot eq "dummy" ? "XDUMMY_R$position" : "X[join $slot {}]"}]
}

set left_links [dict create]
set right_links [dict create]
set last [expr {[llength $slots] - 1}]
foreach position [lsearch -all $slots *] ends $unit_ends y $unit_y {
    lassign $ends left right
    set length [expr {[lindex $slots $position 0] eq "RT" ? $rt_length : $unit_length}]
    set reach [expr {$length / 2.0 + $pad_overhang}]
    if {$position == 0} {
        vbar m1 $left_pad 0.5 $y 0.26
        vbar m1 $right_pad 0.5 $y 0.26
        continue
    }
    if {$left eq "vref_sw"} {
        set vref_sw_y $y
    } elseif {$position != $last} {
        dict lappend left_links $left [list $y $reach]
    }
    if {$right in $riser_taps} {
        set x [dict get $riser_x $right]
        hbar m1 $y [expr {$unit_x + $reach}] $x 0.26
        via1 $x $y
        via2 $x $y
        dict lappend riser_points $right $y
    } else {
        dict lappend right_links $right [list $y $reach]
    }
}

proc pack_links {links} {
    set spans {}
    dict for {net ends} $links {
        set ys [lmap end $ends {lindex $end 0}]
        lappend spans [list $net [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }
    set ends {}
    set result {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net low high
        set lane 0
        while {$lane < [llength $ends] && [lindex $ends $lane] > $low - 0.5} {
            incr lane
        }
        if {$lane == [llength $ends]} {lappend ends 0}
        lset ends $lane $high
        lappend result [list $net $lane $low $high]
    }
    return $result
}

foreach side {left right} sign {-1 1} {
    set pad [expr {$unit_x + $sign * $pad_reach}]
    set links [set ${side}_links]
    foreach link [pack_links $links] {
        lassign $link net lane low high
        set x [expr {$pad + $sign * (0.8 + $lane * $track_pitch)}]
        vbar m2 $x [expr {$low - 0.18}] [expr {$high + 0.18}] $track_width
        foreach end [dict get $links $net] {
            lassign $end y reach
            hbar m1 $y [expr {$unit_x + $sign * $reach}] $x 0.26
            via1 $x $y
        }
    }
}

# Bottom rail on vss, first and second metal, with the substrate tap
set rail_y 0.6
set rail_width 1.0
tap p 0.5 $rail_y [expr {$block_width - 0.5}] $rail_y
rect m1 0 0 $block_width [expr {$rail_y + 0.5}]
hbar m2 $rail_y 0.8 [expr {$block_width - 0.3}] 0.6
for {set x 2.0} {$x < $block_width - 1} {set x [expr {$x + 4.0}]} {
    via1 $x $rail_y
}
set vss_x [dict get $riser_x vss]
via2 $vss_x $rail_y
dict lappend riser_points vss $rail_y

# Capacitor over the array and the mirror row: one bottom plate on vss, the top plates
# joined above it on fourth metal and taken to vc's riser
set cap_dx [expr {$cap_left - $cap_x1}]
set cap_dy [expr {$cap_bottom - $cap_y1}]
box values 0 0 0 0
getcell kird_gap_ct child 0 0 parent [fmt $cap_dx]um [fmt $cap_dy]um
identify XCT
rect m3 $cap_left [expr {$cap_dy - 28.3}] $cap_right [expr {$cap_dy + 28.3}]
hbar m3 [expr {$cap_dy + 10.0}] [expr {$cap_right - 0.5}] $vss_x 0.6
foreach stub_x {-16.17 14.19} {
    rect m4 [expr {$cap_dx + $stub_x}] [expr {$cap_top - 1.0}] [expr {$cap_dx + $stub_x + 0.52}] [expr {$cap_bar_y + 0.25}]
}
set vc_x [dict get $riser_x vc]
hbar m4 $cap_bar_y [expr {$cap_dx - 16.17}] [expr {$vc_x + 0.165}] 0.5
via3 $vc_x $cap_bar_y
dict lappend riser_points vc $cap_bar_y

# Top ports: second metal over each riser at the edge
foreach net $top_ports {
    set x [dict get $port_riser $net]
    set y [expr {$block_height - 0.35}]
    via2 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.19}] [expr {$x + 0.15}] $block_height
    label_at $net m2 $x [expr {$block_height - 0.15}]
    dict lappend riser_points $net $y
}

dict for {net points} $riser_points {
    set x [dict get $riser_x $net]
    vbar m3 $x [expr {[tcl::mathfunc::min {*}$points] - 0.165}] [expr {[tcl::mathfunc::max {*}$points] + 0.165}] 0.38
}

# Left ports on first-metal lanes along the edge: vss from the rail, vref_sw from RD0,
# vbp and vdda from their tracks nearest the port
set vss_label_y [expr {round(0.06 * $block_height * 10) / 10.0}]
vbar m1 0.3 0.3 $vss_label_y 0.3
set vref_sw_label_y [expr {round(0.30 * $block_height * 10) / 10.0}]
hbar m1 $vref_sw_y 0.15 $left_pad 0.26
vbar m1 0.3 $vref_sw_y $vref_sw_label_y 0.3
foreach net {vss vref_sw} {
    set y [set ${net}_label_y]
    rect m2 0 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}]
    via1 0.45 $y
    label_at $net m2 0.1 $y
    set port_y($net) $y
}

foreach {net share} {vbp 0.55 vdda 0.80} {
    set best {}
    foreach name $channels {
        if {[info exists track($name,$net)]} {
            set distance [expr {abs($track($name,$net) - $share * $block_height)}]
            if {$best eq {} || $distance < [lindex $best 0]} {
                set best [list $distance $name]
            }
        }
    }
    set name [lindex $best 1]
    set y [expr {round($share * $block_height * 10) / 10.0}]
    set port_lane($net) [list $track($name,$net) $y]
    hbar m2 $track($name,$net) 0.15 [lindex $span($name,$net) 0] $track_width
    vbar m1 0.3 $track($name,$net) $y 0.3
    via1 0.3 $track($name,$net)
    via1 0.3 $y
    rect m2 0 [expr {$y - 0.18}] 0.45 [expr {$y + 0.18}]
    label_at $net m2 0.1 $y
    set port_y($net) $y
}
lassign [lsort -real $port_lane(vbp)] vbp_low vbp_high
lassign [lsort -real $port_lane(vdda)] vdda_low vdda_high
if {$vbp_high > $vdda_low - 0.6 && $vdda_high > $vbp_low - 0.6} {
    error "the vbp and vdda lanes overlap"
}

# Inner nets keep their names in the extraction
foreach net $inner_labels {
    foreach name $channels {
        if {[info exists track($name,$net)]} {
            label_at $net m2 [expr {[lindex $span($name,$net) 0] + 0.25}] $track($name,$net)
            break
        }
    }
}

select top cell
puts "kird_gap bounding box (um): [lmap value [box values] {expr {$value / 200.0}}]"
puts "kird_gap: left ports [lmap net {vss vref_sw vbp vdda} {list $net [fmt $port_y($net)]}]"
puts "kird_gap: top ports [lmap net $top_ports {list $net [fmt [dict get $port_riser $net]]}]"
gds write kird_gap
quit -noprompt
