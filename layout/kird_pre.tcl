# kird_pre layout: input pair, tail units and load strings from the kit's generators

# Sizes
#   part          device                 w (um)  l (um)  fingers or units
#   pair row      pfet_01v8_lvt          5       1.5     18 (8 M1, 8 M2, 2 dummies)
#   tail rows     pfet_01v8              2       4       2 x 8 (6 units, 2 dummies each)
#   load array    res_high_po            1       76      14 (6 RLN, 6 RLP, 2 dummies)
set pair_width 5.0
set pair_length 1.5
set pair_fingers 18
set tail_width 2.0
set tail_length 4.0
set tail_fingers 8
set load_width 1.0
set load_length 76.0
set load_units 14

# Pair fingers from west to east: dummy, then ABBA ABBA in pairs that share a drain
set pair_roles {dummy A A B B B B A A A A B B B B A A dummy}

# Kit geometry
set contact_offset [dict get $sky130::ruleset gate_to_diffcont]
set pair_pitch [expr {$pair_length + 2 * $contact_offset}]
set tail_pitch [expr {$tail_length + 2 * $contact_offset}]
set gate_pad 0.32
set tail_shift [expr {($gate_pad + [dict get $sky130::ruleset contact_size] / 2 \
    + [dict get $sky130::ruleset poly_surround] - [dict get $sky130::ruleset gate_extension]) / 2}]
set load_pitch [expr {$load_width + 0.48}]

# The generator places a load unit's m1 end pads and its guard ring this far from the unit's centre (um).
set load_pad_end 40.05
set load_ring_line 40.645

# Floor plan: the load array is centred on the origin, the n-well to its east
set well_x 60.5
set tail_y 4.9
set tap_gap 0.4
set output_x 41.5
set east_edge 80.0

# Drawing helpers
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc set_box {x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# One side of a tap ring along a centre line, with diffusion, contacts, li and m1
proc tap_side {diffusion contact x1 y1 x2 y2 end_pullback} {
    set vertical [expr {$x1 == $x2}]
    foreach {layer half} [list $diffusion 0.205 li 0.085 metal1 0.145] {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
    foreach layer [list $contact mcon] {
        if {$vertical} {
            rect $layer [expr {$x1 - 0.085}] [expr {$y1 + $end_pullback}] [expr {$x2 + 0.085}] [expr {$y2 - $end_pullback}]
        } else {
            rect $layer [expr {$x1 + $end_pullback}] [expr {$y1 - 0.085}] [expr {$x2 - $end_pullback}] [expr {$y2 + 0.085}]
        }
    }
}

proc port_label {name layer x1 y1 x2 y2 index} {
    set_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc device_cell {name device parameters} {
    cellname create $name
    load $name
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]
}

# Devices
device_cell kird_pre_pair sky130_fd_pr__pfet_01v8_lvt \
    [list w $pair_width l $pair_length nf $pair_fingers guard 0]
device_cell kird_pre_tail sky130_fd_pr__pfet_01v8 \
    [list w $tail_width l $tail_length nf $tail_fingers guard 0 topc 0]
device_cell kird_pre_load sky130_fd_pr__res_high_po_0p35 \
    [list w $load_width l $load_length wmax $load_width nx $load_units]

cellname create kird_pre
load kird_pre

# Placement
# The tail cell has gate contacts on one side only, and the kit centres it on its bounding box, so its
# diffusion sits tail_shift off the origin. The lower row is its mirror image, so both rows face the pair.
getcell kird_pre_load 90 child 0 0 parent 0 0
getcell kird_pre_pair child 0 0 parent [um $well_x] 0
getcell kird_pre_tail child 0 0 parent [um $well_x] [um [expr {$tail_y - $tail_shift}]]
getcell kird_pre_tail v child 0 0 parent [um $well_x] [um [expr {$tail_shift - $tail_y}]]

proc pair_column {index} {
    global well_x pair_pitch pair_fingers
    return [expr {$well_x + ($index - $pair_fingers / 2.0) * $pair_pitch}]
}
proc pair_finger {index} {
    global pair_pitch
    return [expr {[pair_column $index] + $pair_pitch / 2.0}]
}
proc tail_column {index} {
    global well_x tail_pitch tail_fingers
    return [expr {$well_x + ($index - $tail_fingers / 2.0) * $tail_pitch}]
}
proc tail_finger {index} {
    global tail_pitch
    return [expr {[tail_column $index] + $tail_pitch / 2.0}]
}
proc load_row {index} {
    global load_pitch load_units
    return [expr {(($load_units - 1) / 2.0 - $index) * $load_pitch}]
}

set pair_pad [expr {$pair_width / 2 + $gate_pad}]
set tail_pad [expr {$tail_width / 2 + $gate_pad}]
set vbp_line [expr {$tail_y - $tail_pad - 0.09}]
set pair_first [pair_column 0]
set pair_last [pair_column $pair_fingers]
set tail_first [tail_column 0]
set tail_last [tail_column $tail_fingers]

# N-well and its vdda tap ring
set ring_west [expr {$tail_first - $contact_offset - $tap_gap - 0.205}]
set ring_east [expr {$tail_last + $contact_offset + $tap_gap + 0.205}]
set ring_top [expr {$tail_y + $tail_width / 2 + $tap_gap + 0.205}]
rect nwell [expr {$ring_west - 0.385}] [expr {-$ring_top - 0.385}] \
    [expr {$ring_east + 0.385}] [expr {$ring_top + 0.385}]
foreach side [list \
        [list $ring_west $ring_top $ring_east $ring_top] \
        [list $ring_west -$ring_top $ring_east -$ring_top] \
        [list $ring_west -$ring_top $ring_west $ring_top] \
        [list $ring_east -$ring_top $ring_east $ring_top]] {
    tap_side nsd nsc {*}$side 0.3
}

# Tail rows: sources and dummies to the ring, drains on a tail bus
foreach sign {1 -1} {
    set row_y [expr {$sign * $tail_y}]
    set diffusion_edge [expr {$row_y + $sign * $tail_width / 2}]
    foreach column {0 1 3 5 7 8} {
        set x [tail_column $column]
        rect metal1 [expr {$x - 0.115}] [expr {$diffusion_edge - $sign * 0.1}] \
            [expr {$x + 0.115}] [expr {$sign * $ring_top}]
    }

    # dummy gates to vdda
    set pad_y [expr {$row_y - $sign * $tail_pad}]
    foreach {column toward} {0 1 8 -1} {
        set x [tail_column $column]
        rect metal1 [expr {$x - $toward * 0.115}] [expr {$pad_y - $sign * 0.115}] \
            [expr {$x + $toward * 0.4}] [expr {$row_y - $sign * ($tail_width / 2 - 0.1)}]
    }

    # vbp bar along the six unit gates
    set bar_inner [expr {$pad_y - $sign * 0.3}]
    rect metal1 [expr {[tail_column 1] + 0.165}] [expr {$pad_y + $sign * 0.115}] \
        [expr {[tail_column 7] - 0.165}] $bar_inner
    set vbp_y [expr {$sign * $vbp_line}]
    rect metal2 [expr {[tail_finger 6] - 0.16}] [expr {$vbp_y - 0.16}] \
        [expr {$east_edge - 0.2}] [expr {$vbp_y + 0.16}]
    via1 [tail_finger 6] $vbp_y
    via2 [expr {$east_edge - 0.5}] $vbp_y

    # tail bus
    rect metal2 [expr {[tail_column 2] - 0.16}] [expr {$row_y - 0.2}] \
        [expr {[tail_column 6] + 0.16}] [expr {$row_y + 0.2}]
    foreach column {2 4 6} {
        via1 [tail_column $column] $row_y
    }
    via2 $well_x $row_y
}
rect metal3 [expr {$east_edge - 0.8}] [expr {-$vbp_line - 0.2}] [expr {$east_edge - 0.2}] [expr {$vbp_line + 0.2}]

# Pair dummies: gates, sources and drains on tail
foreach {column toward} [list 0 1 $pair_fingers -1] {
    set x [pair_column $column]
    foreach sign {1 -1} {
        rect metal1 [expr {$x - $toward * 0.115}] [expr {$sign * ($pair_width / 2 - 0.1)}] \
            [expr {$x + $toward * 0.4}] [expr {$sign * ($pair_pad + 0.115)}]
    }
}

# Pair buses over the row: outn above the centre, tail on it, outp below
set outn_y 1.4
rect metal2 [expr {$pair_first - 0.16}] -0.3 [expr {$pair_last + 0.16}] 0.3
rect metal2 [expr {$output_x - 0.2}] [expr {$outn_y - 0.2}] [expr {[pair_column 16] + 0.16}] [expr {$outn_y + 0.2}]
rect metal2 [expr {$output_x - 0.2}] [expr {-$outn_y - 0.2}] [expr {[pair_column 16] + 0.16}] [expr {-$outn_y + 0.2}]
foreach column {0 1 3 5 7 9 11 13 15 17 18} {
    via1 [pair_column $column] 0
}
foreach column {2 8 10 16} {
    via1 [pair_column $column] $outn_y
}
foreach column {4 6 12 14} {
    via1 [pair_column $column] -$outn_y
}

# Pair gates: M1 (A) from the top contacts to inp, M2 (B) from the bottom ones to inn
rect metal2 [expr {[pair_finger 1] - 0.16}] [expr {$pair_pad - 0.2}] $east_edge [expr {$pair_pad + 0.2}]
rect metal2 [expr {[pair_finger 1] - 0.16}] [expr {-$pair_pad - 0.2}] $east_edge [expr {-$pair_pad + 0.2}]
set finger 0
foreach role $pair_roles {
    switch $role {
        A {via1 [pair_finger $finger] $pair_pad}
        B {via1 [pair_finger $finger] -$pair_pad}
    }
    incr finger
}

# Tail strap from both rows to the pair's source bus
rect metal3 [expr {$well_x - 0.3}] [expr {-$tail_y - 0.3}] [expr {$well_x + 0.3}] [expr {$tail_y + 0.3}]
via2 $well_x 0

# Load array: rows 1, 3 .. 11 are RLN, rows 2, 4 .. 12 RLP, rows 0 and 13 dummies
# Jumps between rows of one string cross the other string's end pads on m2, at two set distances from the ends.
set jump_distance(n) 38.55
set jump_distance(p) 39.55
proc jump {string side first second} {
    global jump_distance
    set x [expr {$side * $jump_distance($string)}]
    rect metal2 [expr {$x - 0.16}] [expr {[load_row $first] + 0.16}] [expr {$x + 0.16}] [expr {[load_row $second] - 0.16}]
    via1 $x [load_row $first]
    via1 $x [load_row $second]
}
foreach {first second} {1 3 5 7 9 11} {
    jump n -1 $first $second
}
foreach {first second} {3 5 7 9} {
    jump n 1 $first $second
}
foreach {first second} {2 4 6 8 10 12} {
    jump p -1 $first $second
}
foreach {first second} {4 6 8 10} {
    jump p 1 $first $second
}

# vss: guard ring on m1, string ends and dummies
foreach side {-1 1} {
    set x [expr {$side * $load_ring_line}]
    set reach [expr {[load_row 0] + $load_pitch / 2 + 0.1}]
    rect mcon [expr {$x - 0.085}] -$reach [expr {$x + 0.085}] $reach
    rect metal1 [expr {$x - 0.145}] [expr {-$reach - 0.06}] [expr {$x + 0.145}] [expr {$reach + 0.06}]
}
foreach {row side} {0 -1 0 1 13 -1 13 1 2 1 11 1} {
    set y [load_row $row]
    rect metal1 [expr {$side * ($load_pad_end - 0.05)}] [expr {$y - 0.2}] \
        [expr {$side * ($load_ring_line + 0.1)}] [expr {$y + 0.2}]
}

# Outputs: row 1 (outn) and row 12 (outp) to the pair's drain buses
foreach {row sign} {1 1 12 -1} {
    set y [load_row $row]
    rect metal2 [expr {$jump_distance(p) - 0.16}] [expr {$y - 0.2}] [expr {$output_x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$output_x - 0.2}] [expr {$sign * ($outn_y - 0.2)}] [expr {$output_x + 0.2}] [expr {$y + $sign * 0.2}]
}
via1 $jump_distance(p) [load_row 1]
via1 $jump_distance(p) [load_row 12]

# Ports
port_label vdda metal1 [expr {$well_x - 1}] [expr {$ring_top - 0.145}] [expr {$well_x + 1}] [expr {$ring_top + 0.145}] 1
port_label vss metal1 [expr {-$load_ring_line - 0.145}] -1 [expr {-$load_ring_line + 0.145}] 1 2
port_label vbp metal3 [expr {$east_edge - 0.8}] -0.5 [expr {$east_edge - 0.2}] 0.5 3
port_label inp metal2 [expr {$east_edge - 0.1}] [expr {$pair_pad - 0.2}] $east_edge [expr {$pair_pad + 0.2}] 4
port_label inn metal2 [expr {$east_edge - 0.1}] [expr {-$pair_pad - 0.2}] $east_edge [expr {-$pair_pad + 0.2}] 5
port_label outp metal2 [expr {$output_x - 0.2}] -5 [expr {$output_x + 0.2}] -4 6
port_label outn metal2 [expr {$output_x - 0.2}] 4 [expr {$output_x + 0.2}] 5 7

gds write kird_pre
quit -noprompt
