# Drawing helpers of the layout scripts, in um, run from the repository root

set out build/layout
file mkdir $out
drc off
snap internal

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
