# LEF abstract of a drawn macro: pins and obstructions only

set cell [expr {[info exists env(CELL)] ? $env(CELL) : "kird"}]
set gds  [expr {[info exists env(GDS)] ? $env(GDS) : "$cell.gds"}]
set lef  [expr {[info exists env(LEF)] ? $env(LEF) : "$cell.lef"}]

# The macro's ports in the order of its .subckt line: name, direction, use
set kird_ports {
    CANH input  signal
    CANL input  signal
    VREF input  signal
    PD   input  signal
    GAP[2] input  signal
    GAP[1] input  signal
    GAP[0] input  signal
    IDLE output signal
    BUSIDLE output signal
    VDD  inout  power
    VSS  inout  ground
}

proc fail {message} {
    puts stderr "kird_lef: $message"
    exit 1
}

gds readonly true
gds read $gds
if {[lsearch [cellname list allcells] $cell] < 0} {
    fail "$gds holds no cell $cell"
}
load $cell
select top cell

# Labels of the top cell itself, not of its subcells
select area labels
set labels {}
foreach label [lindex [what -list] 1] {
    lassign $label text layer owner
    if {$owner eq ""} {
        lappend labels $text
    }
}
select clear

# Any other cell, such as a block tried on its own, gets every label as an inout signal
if {$cell eq "kird"} {
    set ports $kird_ports
} else {
    set ports {}
    foreach name [lsort -unique $labels] {
        lappend ports $name inout signal
    }
}

# Labels read from pin layers come in as ports numbered in GDS order. Make them plain labels
# first, so that their indices never clash with the order set below.
foreach name [lsort -unique $labels] {
    findlabel $name
    if {[port exists]} {
        port remove
    }
}

# Ports
set index 0
foreach {name direction use} $ports {
    set count [llength [lsearch -all -exact $labels $name]]
    if {$count == 0} {
        fail "$cell has no label $name on its top level"
    }
    if {$count > 1} {
        puts stderr "kird_lef: $cell has $count labels $name, only the first becomes the pin"
    }
    incr index
    findlabel $name
    port make $index
    port class $direction
    port use $use
}

# Magic reports a failed port command and carries on, so check every port here
set index 0
foreach {name direction use} $ports {
    incr index
    findlabel $name
    if {![port exists] || [port index] != $index} {
        fail "$name did not become port $index"
    }
}

property LEFclass BLOCK
lef write $lef -hide -pinonly
quit -noprompt
