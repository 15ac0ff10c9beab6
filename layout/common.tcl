# Drawing helpers of the layout scripts, in um. Each script runs from the
# repository root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/CELL.tcl

set out build/layout
file mkdir $out
drc off
snap internal

# The kit's standard cells, read-only so that gds write copies them from the
# kit file as drawn
proc read_kit_cells {} {
    global env
    gds readonly true
    gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# a label on a net that is not a port, on a piece of its own metal
proc note {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# Magic's own DRC, printed by rule; the kit's KLayout deck is the sign-off
proc report_drc {} {
    select top cell
    drc on
    drc check
    drc catchup
    puts "magic drc: [drc list count total]"
    foreach {rule boxes} [drc listall why] {
        puts "  $rule: [llength $boxes]"
    }
}

proc finish {cell} {
    global out
    report_drc
    cd $out
    gds write $cell.gds
    save $cell.mag
    quit -noprompt
}
