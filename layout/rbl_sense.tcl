# rbl_sense layout for IHP SG13G2

source layout/common.tcl
load rbl_sense -force

set width 5.00
set height 5.82

# Bottom to top: VSS rail, latch NMOS, latch PMOS, VDD rail, XMPS,
# XMNS1/XMNS2, VSS rail. The n-well spans both PMOS rows.
rect nwell 0 1.76 $width 4.36

# rails and ties
rect metal1 0 0.30 $width 0.60
# The tap rows sit 0.03 inside the rails so that their pSD stays off the
# block edges. The bottom one also stops short of the XMNP1/XMNP2 gates (pSD.j).
rect psd 0.40 0.33 1.80 0.63
rect psc 0.47 0.40 1.73 0.56
rect psd 2.95 0.33 4.60 0.63
rect psc 3.02 0.40 4.53 0.56
rect metal1 0 3.23 $width 3.53
rect nsd 0.45 3.23 1.75 3.53
rect nsc 0.52 3.30 1.68 3.46
rect metal1 0 5.19 $width 5.49
rect psd 0.40 5.19 4.60 5.49
rect psc 0.47 5.26 4.53 5.42

# SAE inverter: SAE_B | SAE | supply
rect ndiff 0.43 0.85 0.73 1.15
rect ndiff 0.73 1.00 1.00 1.15
rect ndiff 1.00 0.85 1.30 1.15
rect ndc 0.50 0.92 0.66 1.08
rect ndc 1.07 0.92 1.23 1.08
rect pdiff 0.43 2.38 1.30 2.68
rect pdc 0.50 2.45 0.66 2.61
rect pdc 1.07 2.45 1.23 2.61
rect poly 0.80 0.82 0.93 2.86
rect poly 0.80 1.22 1.14 1.52
rect pc 0.91 1.29 1.07 1.45

# latch NMOS: VSS | SO | PN | SAE | Q | SAE_B | HN | QI | VSS | Q | QI
rect ndiff 1.83 0.85 2.95 1.15
rect ndiff 2.95 1.00 3.77 1.15
rect ndiff 3.77 0.85 4.07 1.15
rect ndiff 4.07 1.00 4.34 1.15
rect ndiff 4.34 0.85 4.64 1.15
rect ndc 1.90 0.92 2.06 1.08
rect ndc 2.72 0.92 2.88 1.08
rect ndc 3.84 0.92 4.00 1.08
rect ndc 4.41 0.92 4.57 1.08

# latch PMOS: VDD | SO | PP | SAE_B | Q | SAE | HP | QI | VDD | Q | QI
rect pdiff 1.83 2.38 2.95 2.98
rect pdiff 2.95 2.38 4.64 2.68
rect pdc 1.90 2.45 2.06 2.61
rect pdc 2.72 2.45 2.88 2.61
rect pdc 3.84 2.45 4.00 2.61
rect pdc 4.41 2.45 4.57 2.61

# latch gates
rect poly 2.17 0.67 2.30 3.16
rect poly 2.00 1.59 2.30 1.89
rect pc 2.07 1.66 2.23 1.82
rect poly 3.57 0.82 3.70 2.86
rect poly 3.40 1.22 3.70 1.52
rect pc 3.47 1.29 3.63 1.45
rect poly 4.14 0.82 4.27 2.86
rect poly 3.97 1.62 4.27 1.92
rect pc 4.04 1.69 4.20 1.85

# The pass and hold clocks cross between the rows. SAE_B steps over in
# poly from the XMPP2 gate to the XMNH2 gate, SAE goes round in metal1.
rect poly 2.48 0.67 2.61 1.52
rect poly 2.48 1.22 2.78 1.52
rect pc 2.55 1.29 2.71 1.45
rect poly 2.48 1.70 2.61 3.16
rect poly 2.48 2.01 2.78 2.31
rect pc 2.55 2.08 2.71 2.24
rect poly 2.48 1.70 3.15 1.83
rect poly 3.02 0.82 3.15 1.83
rect poly 3.02 2.01 3.15 2.86
rect poly 2.96 2.01 3.26 2.31
rect pc 3.03 2.08 3.19 2.24

# latch metal1
rect metal1 0.50 0.87 0.66 2.66
rect metal1 0.50 2.08 2.76 2.24
rect metal1 0.86 1.29 3.19 1.45
rect metal1 3.03 1.29 3.19 2.24
rect metal1 2.98 2.08 3.24 2.24
rect metal1 3.42 1.29 4.57 1.45
rect metal1 4.41 0.87 4.57 2.66
rect metal1 1.02 0.30 1.28 1.08
rect metal1 1.02 2.45 1.28 3.53
rect metal1 1.85 0.30 2.11 1.08
rect metal1 1.85 2.45 2.11 3.53
rect metal1 3.79 0.30 4.05 1.08
rect metal1 3.79 2.45 4.05 3.53
rect metal1 2.67 0.80 3.065 1.105
rect metal1 2.67 2.435 3.065 2.90
rect metal1 2.02 1.66 2.645 1.885
rect metal1 4.015 1.635 4.225 2.26

# Q drains meet on metal2 because the SAE metal1 line runs between them
rect via1 2.82 0.90 3.02 1.10
rect via1 2.82 2.44 3.02 2.64
rect via1 4.02 1.68 4.22 1.88
rect metal2 2.82 0.85 3.02 2.69
rect metal2 2.82 1.63 4.60 1.93
rect metal2 4.40 0 4.60 1.93

# SAE down from its metal3 line
rect metal1 1.60 1.265 1.90 1.475
rect via1 1.65 1.27 1.85 1.47
rect metal2 1.60 1.12 1.90 1.62
rect via2 1.65 1.27 1.85 1.47
rect metal3 0 1.22 $width 1.52

# XMPS, source on the VDD rail
rect pdiff 2.28 3.23 4.28 4.04
rect pdc 2.35 3.30 4.21 3.46
rect pdc 2.35 3.81 4.21 3.97
rect poly 2.10 3.57 4.48 3.70
rect metal1 2.30 3.785 4.26 3.995

# XMNS1/XMNS2: SO | RBL | SN | RBL | VSS
rect ndiff 2.35 4.68 2.65 4.98
rect ndiff 2.65 4.68 3.23 4.83
rect ndiff 3.23 4.68 3.53 4.98
rect ndc 2.42 4.75 2.58 4.91
rect ndc 3.30 4.75 3.46 4.91
rect poly 2.72 4.11 2.85 5.01
rect poly 3.03 4.11 3.16 5.01
rect metal1 2.00 4.725 2.645 4.935
rect metal1 3.25 4.75 3.51 5.49

# The RBL gates are one poly net round the right end of XMPS, tapped once
# under the track between XMPS and XMNS2, so that the bitline metal2 stays short.
rect poly 4.35 3.57 4.48 4.24
rect poly 2.72 4.11 4.48 4.24
rect poly 3.65 4.13 3.95 4.43
rect pc 3.72 4.20 3.88 4.36
rect metal1 3.655 4.185 4.25 4.395
rect via1 3.70 4.19 3.90 4.39

# SO on its track, from the latch gate up through both sense drains
rect via1 2.40 1.68 2.60 1.88
rect via1 2.40 3.79 2.60 3.99
rect via1 2.40 4.73 2.60 4.93

# vertical tracks
rect metal2 0.25 0 0.45 $height
rect metal2 2.40 1.63 2.60 $height
rect metal2 3.70 4.14 3.90 $height

# supply straps and rail stacks
rect metal4 1.50 0 2.00 $height
rect metal4 3.00 0 3.50 $height
foreach {x1 y1 x2 y2 vx1 vy1 vx2 vy2} {
    1.50 0.30 2.00 0.60 1.65 0.35 1.85 0.55
    1.50 5.19 2.00 5.49 1.65 5.24 1.85 5.44
    3.05 3.19 3.45 3.57 3.15 3.28 3.35 3.48
} {
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    foreach via {via1 via2 via3} {
        rect $via $vx1 $vy1 $vx2 $vy2
    }
}

# ports
pin RBL metal2 3.70 5.39 3.90 5.59
pin SAE metal3 0 1.22 0.20 1.52
pin SO metal2 2.40 5.39 2.60 5.59
pin Q metal2 4.40 0.40 4.60 0.60
pin VDD metal1 0 3.23 0.30 3.53
pin VSS metal1 0 0.30 0.30 0.60

finish rbl_sense
