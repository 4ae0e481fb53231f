# Drawing procedures shared by the block layouts: wires, vias, taps and finger cells

# Generator rules that the wiring follows
set strip_offset 0.145
set gate_offset  {nfet 0.275 pfet 0.32}

proc fmt {value} {
    return [format %.4f $value]
}

proc rect {layer x1 y1 x2 y2} {
    set left   [expr {min($x1, $x2)}]
    set right  [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top    [expr {max($y1, $y2)}]
    box values [fmt $left]um [fmt $bottom]um [fmt $right]um [fmt $top]um
    paint $layer
}

proc vbar {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hbar {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc square {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Metal pads stretch past each cut on two opposite sides, as the kit's via procedures do
proc via1 {x y} {
    square m1 $x $y 0.18 0.13
    square m2 $x $y 0.13 0.18
    square via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.14 0.19
    square m3 $x $y 0.19 0.165
    square via2 $x $y 0.14 0.14
}

proc via3 {x y} {
    square m3 $x $y 0.19 0.16
    square m4 $x $y 0.165 0.165
    square via3 $x $y 0.16 0.16
}

# A first-metal column from a terminal down or up to a track, with its via
proc column {x y_from y_track} {
    vbar m1 $x $y_from $y_track $::strip_width
    via1 $x $y_track
}

# Third-metal riser joining second-metal tracks
proc riser {x y1 y2} {
    vbar m3 $x $y1 $y2 0.3
    via2 $x $y1
    via2 $x $y2
}

proc label_at {name layer x y} {
    box values [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    label $name c $layer
}

# Taps: diffusion, contact, local interconnect and first metal along a rail
# A tap that runs into a crossing rail keeps its contacts clear of the rail's own
# (clearance um from each end), since merged contact areas break the cut spacing.
proc tap {kind x1 y1 x2 y2 {clearance 0}} {
    if {$kind eq "n"} {
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    set length [expr {max(abs($x2 - $x1), abs($y2 - $y1)) / 2.0}]
    set layers [list $diffusion 0 0.25 $contact [expr {0.12 + $clearance}] 0.085 \
        li 0.04 0.085 mcon [expr {0.2 + $clearance}] 0.085 m1 0 [expr {$::rail_width / 2.0}]]
    foreach {layer inset half} $layers {
        if {abs($x2 - $x1) >= abs($y2 - $y1)} {
            square $layer $xc $yc [expr {$length - $inset}] $half
        } else {
            square $layer $xc $yc $half [expr {$length - $inset}]
        }
    }
}

# Finger cells from the generators
# The generator centres each cell on its bounding box, so the gate centre is read back
# from the drawn cell and every terminal is placed relative to it.

proc finger_cells {prefix table} {
    set ::fingers [dict create]
    foreach {cell generator width length contact} $table {
        finger_cell ${prefix}_$cell $cell $generator $width $length $contact
    }
}

proc finger_cell {name cell generator width length contact} {
    cellname create $name
    load $name
    set overrides [dict create w $width l $length nf 1 guard 0 \
        topc [expr {$contact eq "top"}] botc [expr {$contact eq "bottom"}]]
    if {$length >= 2} {
        # Narrow gate contacts leave room for the diffusion strips to pass them
        dict set overrides polycov 50
        dict set overrides viagate 50
    }
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $overrides]

    if {[string match *nfet* $generator]} {
        set gate_layer nmos
        set polarity nfet
    } elseif {[string match *lvt* $generator]} {
        set gate_layer pmoslvt
        set polarity pfet
    } elseif {[string match *hvt* $generator]} {
        set gate_layer pmoshvt
        set polarity pfet
    } else {
        set gate_layer pmos
        set polarity pfet
    }
    select top cell
    box values {*}[box values]
    select area $gate_layer
    set bounds [select bbox]
    select clear
    set gate_x [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 400.0}]
    set gate_y [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 400.0}]
    set gate_distance [expr {$width / 2.0 + [dict get $::gate_offset $polarity]}]
    if {$contact eq "bottom"} {
        set gate_distance [expr {-$gate_distance}]
    }
    dict set ::fingers $cell [dict create name $name w $width l $length \
        x $gate_x y $gate_y strip [expr {$length / 2.0 + $::strip_offset}] gate $gate_distance]
}

# Placement and terminals

set placed [dict create]

proc orient_point {orient x y} {
    switch $orient {
        0   { return [list $x $y] }
        v   { return [list $x [expr {-$y}]] }
        90  { return [list $y [expr {-$x}]] }
        270 { return [list [expr {-$y}] $x] }
    }
}

# Places a finger so that its gate centre lands on (x, y)
proc place {instance cell orient x y} {
    set finger [dict get $::fingers $cell]
    lassign [orient_point $orient [dict get $finger x] [dict get $finger y]] dx dy
    box values 0 0 0 0
    set id [getcell [dict get $finger name] $orient child 0 0 \
        parent [fmt [expr {$x - $dx}]]um [fmt [expr {$y - $dy}]]um]
    select cell $id
    identify $instance
    select clear
    dict set ::placed $instance [dict create cell $cell orient $orient x $x y $y]
}

# Centre of a terminal: the left or right diffusion strip as drawn, or the gate contact
proc terminal {instance which} {
    set placement [dict get $::placed $instance]
    set finger [dict get $::fingers [dict get $placement cell]]
    switch $which {
        left  { set local [list [expr {-[dict get $finger strip]}] 0] }
        right { set local [list [dict get $finger strip] 0] }
        gate  { set local [list 0 [dict get $finger gate]] }
    }
    lassign [orient_point [dict get $placement orient] {*}$local] dx dy
    return [list [expr {[dict get $placement x] + $dx}] [expr {[dict get $placement y] + $dy}]]
}

proc half_width {instance} {
    set placement [dict get $::placed $instance]
    return [expr {[dict get $::fingers [dict get $placement cell] w] / 2.0}]
}

# A cell holding one res_high_po unit of the kit's continuous-width model, made the current cell
proc resistor_cell {name width length} {
    cellname create $name
    load $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list w $width l $length wmax $width guard 0]]
}
