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
set cell_height 3.36
set rows 16

# periphery, bottom up
set y 0
set driver_top [place wbl_driver $y]
set sense_top [place rbl_sense $driver_top]
set array_bottom [place rbl_precharge $sense_top]

# The cell's shapes on its edges reach past its pitch, so each row is placed
# by its bounding box: y0 is the row's lower edge.
load sram7t_cell
select top cell
lassign [box values] cell_x1 cell_y1 cell_x2 cell_y2
load sram_column

# cells in mirrored pairs: even rows upright, with VSS on their lower edge;
# odd rows flipped, so that a pair shares the WBL contacts on one edge and
# neighbouring pairs share the VSS rail and the ties on the other
proc row_bottom {row} {
    global array_bottom cell_height
    return [expr {$array_bottom + $row * $cell_height}]
}
for {set row 0} {$row < $rows} {incr row} {
    set y0 [row_bottom $row]
    if {$row % 2 == 0} {
        place sram7t_cell [expr {$y0 + $cell_y1}] 0
    } else {
        place sram7t_cell [expr {$y0 + $cell_height - $cell_y2}] v
    }
}
set top [row_bottom $rows]

# The cell's WBL and RBL tracks sit at x 0.75 and 3.55, the periphery's at
# 0.25 and 3.70: Metal2 jogs at the foot of the array join them.
rect metal2 0.75 [expr {$array_bottom - 0.45}] 0.95 $array_bottom
rect metal2 0.25 [expr {$array_bottom - 0.45}] 0.95 [expr {$array_bottom - 0.25}]
rect metal2 3.55 [expr {$array_bottom - 0.30}] 3.75 $array_bottom

# VSS strap on metal4 over the whole array, joined to every VSS rail; the
# array has no other supply strap, since each row's VDDC leaves on its own
# Metal3 rail at the column's edge
rect metal4 1.50 $array_bottom 2.00 [expr {$top + 0.20}]

proc stack {x1 x2 y} {
    set y1 [expr {$y - 0.20}]
    set y2 [expr {$y + 0.20}]
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    foreach via {via1 via2 via3} {
        rect $via [expr {$x1 + 0.10}] [expr {$y1 + 0.10}] [expr {$x2 - 0.10}] [expr {$y2 - 0.10}]
    }
}
for {set row 0} {$row <= $rows} {incr row 2} {
    stack 1.55 1.95 [row_bottom $row]
}

# ports: each row's wordlines and cell supply on Metal3 at the left end; a
# flipped row has its tracks mirrored about its middle
foreach {name y1 y2} {WWL 2.75 2.96 RWL 1.85 2.06 VDDC 0.85 1.15} {
    for {set row 0} {$row < $rows} {incr row} {
        set y0 [row_bottom $row]
        if {$row % 2 == 0} {
            pin $name$row metal3 0 [expr {$y0 + $y1}] 0.20 [expr {$y0 + $y2}]
        } else {
            pin $name$row metal3 0 [expr {$y0 + $cell_height - $y2}] 0.20 [expr {$y0 + $cell_height - $y1}]
        }
    }
}

# ports: periphery
pin D metal2 1.00 0 1.20 0.30
pin Q metal2 4.40 0 4.60 0.30
pin VSS metal4 1.50 0 2.00 0.30
pin VDDP metal4 3.00 0 3.50 0.30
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
foreach {node y1 y2} {q 1.72 1.88 qb 0.43 0.59} {
    for {set row 0} {$row < $rows} {incr row} {
        set y0 [row_bottom $row]
        if {$row % 2 == 0} {
            note xcell${row}_$node metal1 2.60 [expr {$y0 + $y1}] 2.90 [expr {$y0 + $y2}]
        } else {
            note xcell${row}_$node metal1 2.60 [expr {$y0 + $cell_height - $y2}] 2.90 [expr {$y0 + $cell_height - $y1}]
        }
    }
}

finish sram_column
