# sram_column layout for IHP SG13G2: 16 cells in mirrored pairs above the
# write driver, the sense stage and the precharge
# Needs build/layout/{sram7t_cell,wbl_driver,rbl_sense,rbl_precharge}.mag

source layout/common.tcl
read_kit_cells
addpath $out
# a column saved by an earlier run would be loaded, and every block placed twice
file delete -force $out/sram_column.mag
load sram_column -force

proc place {cell y {orientation 0}} {
    select clear
    box values 0um ${y}um 0um ${y}um
    getcell $cell $orientation
    set top [lindex [box values] 3]
    select clear
    return $top
}

set width 5.00
set cell_height 6.30
set rows 16

# periphery, bottom up
set y 0
set driver_top [place wbl_driver $y]
set sense_top [place rbl_sense $driver_top]
set array_bottom [place rbl_precharge $sense_top]

# cells in mirrored pairs: even rows upright, odd rows flipped so that
# neighbours share the VDD rail and n-well or the VSS rail and tie row
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$array_bottom + $row * $cell_height}]
    if {$row % 2 == 0} {
        place sram7t_cell $y 0
    } else {
        place sram7t_cell $y v
    }
}
set top [expr {$array_bottom + $rows * $cell_height}]

# array supply straps on metal4, joined to every rail
# VSS runs the whole column and meets the periphery strap; VDDA stops short
# of the precharge, whose VDDP strap sits on the same track
rect metal4 1.50 $array_bottom 2.00 [expr {$top + 0.15}]
rect metal4 3.00 [expr {$array_bottom + 0.30}] 3.50 $top

proc stack {x1 x2 y} {
    set y1 [expr {$y - 0.20}]
    set y2 [expr {$y + 0.20}]
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    foreach via {via1 via2 via3} {
        rect $via [expr {$x1 + 0.10}] [expr {$y1 + 0.10}] [expr {$x2 - 0.10}] [expr {$y2 - 0.10}]
    }
}

# The end rails are single, so their stacks sit off centre, clear of the
# wordline below or above, on metal1 grown past the rail.
for {set row 0} {$row <= $rows} {incr row 2} {
    set y [expr {$array_bottom + $row * $cell_height}]
    if {$row == 0} {
        rect metal1 1.55 [expr {$y - 0.15}] 1.95 [expr {$y + 0.30}]
        set y [expr {$y + 0.08}]
    } elseif {$row == $rows} {
        rect metal1 1.55 [expr {$y - 0.30}] 1.95 [expr {$y + 0.15}]
        set y [expr {$y - 0.08}]
    }
    stack 1.55 1.95 $y
}
for {set row 1} {$row < $rows} {incr row 2} {
    stack 3.05 3.45 [expr {$array_bottom + $row * $cell_height}]
}

# ports: wordlines at the left end of each row
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$array_bottom + $row * $cell_height}]
    if {$row % 2 == 0} {
        pin WWL$row metal3 0 [expr {$y + 0.49}] 0.20 [expr {$y + 0.79}]
        pin RWL$row metal3 0 [expr {$y + 1.64}] 0.20 [expr {$y + 1.94}]
    } else {
        set y [expr {$y + $cell_height}]
        pin WWL$row metal3 0 [expr {$y - 0.79}] 0.20 [expr {$y - 0.49}]
        pin RWL$row metal3 0 [expr {$y - 1.94}] 0.20 [expr {$y - 1.64}]
    }
}

# ports: periphery
pin D metal2 1.00 0 1.20 0.30
pin Q metal2 4.40 0 4.60 0.30
pin VSS metal4 1.50 0 2.00 0.30
pin VDDP metal4 3.00 0 3.50 0.30
pin VDDA metal4 3.00 [expr {$top - 0.30}] 3.50 $top
pin SAE metal3 0 [expr {$driver_top + 1.22}] 0.20 [expr {$driver_top + 1.52}]
pin PCH_B metal3 0 [expr {$sense_top + 1.35}] 0.20 [expr {$sense_top + 1.65}]
pin DGATE_N metal3 0 2.55 0.20 2.85
pin VSSW metal1 0 10.39 0.30 10.69
pin VDDW metal1 0 12.08 0.30 12.38

# Bitlines, sense output and storage nodes are named in the top cell too, so
# that a bench can probe them even where the layout and schematic disagree.
note WBL metal2 0.25 [expr {$array_bottom - 0.30}] 0.45 $array_bottom
note RBL metal2 3.70 [expr {$array_bottom - 0.30}] 3.90 $array_bottom
note SO metal2 2.40 $sense_top 2.60 [expr {$sense_top + 0.30}]
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$array_bottom + $row * $cell_height}]
    if {$row % 2 == 0} {
        set y1 [expr {$y + 2.00}]
    } else {
        set y1 [expr {$y + $cell_height - 2.30}]
    }
    set y2 [expr {$y1 + 0.30}]
    note xcell${row}_q metal1 0.78 $y1 0.94 $y2
    note xcell${row}_qb metal1 2.58 $y1 2.74 $y2
}

finish sram_column
