# rbl_precharge layout for IHP SG13G2, one column pitch wide

source layout/common.tcl
load rbl_precharge -force

set width 5.00
set height 6.00

# wells and ties
rect nwell 0 1.30 $width 5.00
rect psd 0.40 0.40 4.60 0.70
rect psc 0.47 0.47 4.53 0.63
rect nsd 0.40 4.35 4.60 4.65
rect nsc 0.47 4.42 4.53 4.58

# rails
rect metal1 0 0.35 $width 0.75
rect metal1 0 4.30 $width 4.70

# MPRE: VDD | PCH_B | RBL
rect pdiff 3.14 2.00 3.95 3.00
rect pdc 3.21 2.07 3.37 2.93
rect pdc 3.72 2.07 3.88 2.93
rect poly 3.48 1.82 3.61 3.18
rect poly 3.40 1.35 3.70 1.82
rect pc 3.47 1.42 3.63 1.58

# MKEEP: long gate on SO, VDD | SO | RBL
rect pdiff 2.51 3.56 3.65 3.71
rect pdiff 2.21 3.485 2.51 3.785
rect pdiff 3.65 3.485 3.95 3.785
rect pdc 2.28 3.555 2.44 3.715
rect pdc 3.72 3.555 3.88 3.715
rect poly 2.58 3.38 3.58 3.89
rect poly 2.58 3.01 2.88 3.38
rect pc 2.65 3.08 2.81 3.24

# metal1
rect metal1 3.16 2.02 3.42 4.30
rect metal1 3.67 2.02 3.93 3.78
rect metal1 2.23 3.51 2.49 4.30
rect metal1 2.35 3.03 2.86 3.30
rect metal1 2.90 1.35 3.68 1.65

# tracks on metal2
rect metal2 0.25 0 0.45 $height
rect metal2 3.70 0 3.90 $height
rect via1 3.70 2.40 3.90 2.60
rect metal2 2.40 0 2.60 3.34
rect via1 2.40 3.06 2.60 3.26
rect metal2 2.85 1.35 3.35 1.65
rect via1 3.00 1.40 3.20 1.60
rect via2 3.00 1.40 3.20 1.60
rect metal3 0 1.35 $width 1.65

# supply straps on metal4
rect metal4 1.50 0 2.00 $height
rect metal4 3.00 0 3.50 $height
foreach {x1 x2 y1 y2} {1.55 1.95 0.35 0.75 3.05 3.45 4.30 4.70} {
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 0.10}] [expr {$y1 + 0.10}] [expr {$x2 - 0.10}] [expr {$y2 - 0.10}]
    rect via2 [expr {$x1 + 0.10}] [expr {$y1 + 0.10}] [expr {$x2 - 0.10}] [expr {$y2 - 0.10}]
    rect via3 [expr {$x1 + 0.10}] [expr {$y1 + 0.10}] [expr {$x2 - 0.10}] [expr {$y2 - 0.10}]
}

# ports
pin PCH_B metal3 0 1.35 0.30 1.65
pin SO metal2 2.40 0 2.60 0.30
pin RBL metal2 3.70 5.70 3.90 6.00
pin VDD metal1 0 4.30 0.30 4.70
pin VSS metal1 0 0.35 0.30 0.75

finish rbl_precharge
