# sram7t_cell layout for IHP SG13G2

source layout/common.tcl
load sram7t_cell -force

set width 5.00
set height 6.30

# wells and ties
rect nwell 0 4.78 $width $height
# The tie contacts sit 0.09 above the edge, so a neighbour mirrored about
# the VSS rail keeps its own row 0.18 away (Cnt.b).
rect psd 0.30 0 4.70 0.32
rect psc 0.37 0.09 4.63 0.25
rect nsd 0.40 5.75 4.60 6.05
rect nsc 0.47 5.82 4.53 5.98

# rails
rect metal1 0 0 $width 0.30
rect metal1 0 5.77 $width $height

# NW: WBL | WWL | Q
rect ndiff 0.20 0.90 1.01 3.90
rect ndc 0.27 1.02 0.43 3.78
rect ndc 0.78 1.02 0.94 3.78
rect poly 0.54 0.72 0.67 4.08
rect poly 0.45 0.49 0.75 0.79
rect pc 0.52 0.56 0.68 0.72

# NL: long narrow pull-down on Q, gate QB
rect ndiff 1.50 1.03 1.65 4.17
rect ndiff 1.43 0.73 1.73 1.03
rect ndiff 1.43 4.17 1.73 4.47
rect ndc 1.50 0.80 1.66 0.96
rect ndc 1.50 4.24 1.66 4.40
rect poly 1.32 1.10 1.83 4.10

# NB: VSS | Q | QB
rect ndiff 2.00 0.90 2.81 3.90
rect ndc 2.07 1.02 2.23 3.78
rect ndc 2.58 1.02 2.74 3.78
rect poly 2.34 0.72 2.47 4.90
rect poly 1.94 4.70 2.47 4.90

# PL and PB share the VDD contact: Q | QB | VDD | Q | QB
rect pdiff 0.83 5.17 2.81 5.32
rect pdiff 0.83 5.10 1.13 5.40
rect pdiff 1.57 5.10 1.87 5.40
rect pdiff 2.51 5.10 2.81 5.40
rect pdc 0.90 5.17 1.06 5.33
rect pdc 1.64 5.17 1.80 5.33
rect pdc 2.58 5.17 2.74 5.33
rect poly 1.20 4.85 1.50 5.50
rect poly 1.94 4.70 2.44 5.50

# gate straps: QB to NL and PL, Q to NB and PB
rect poly 1.20 3.70 1.36 4.91
rect poly 1.13 4.61 1.43 4.91
rect pc 1.20 4.68 1.36 4.84
rect poly 2.01 4.17 2.47 4.47
rect pc 2.08 4.24 2.24 4.40

# read stack: VSS | NG (QB) | RS | NR (RWL) | RBL
rect ndiff 3.50 0.90 4.10 2.19
rect ndc 3.57 0.97 4.03 1.13
rect ndc 3.57 1.96 4.03 2.12
rect poly 2.88 1.24 4.28 1.37
rect poly 2.88 1.16 3.18 1.46
rect pc 2.95 1.23 3.11 1.39
rect poly 3.32 1.72 4.47 1.85
rect poly 4.17 1.64 4.47 1.94
rect pc 4.24 1.71 4.40 1.87

# metal1
rect metal1 0.22 0.97 0.48 3.83
rect metal1 0.78 0.97 0.94 4.45
rect metal1 0.78 4.19 2.29 4.45
rect metal1 0.78 5.07 1.06 5.38
rect metal1 0.78 4.45 0.94 5.07
rect metal1 1.50 0.28 1.66 1.01
rect metal1 2.07 0.28 2.23 3.83
rect metal1 2.58 0.97 2.74 5.38
rect metal1 1.20 4.63 2.74 4.89
rect metal1 1.64 5.12 1.80 5.77
rect metal1 2.58 1.21 3.16 1.41
rect metal1 3.57 0.28 4.03 1.18
rect metal1 3.57 1.91 4.03 2.17
rect metal1 0.52 0.51 1.10 0.77
rect metal1 4.24 1.66 4.80 1.92

# bitlines on metal2, wordlines on metal3
rect metal2 0.25 0 0.45 $height
rect via1 0.25 2.30 0.45 2.50
rect metal2 3.70 0 3.90 $height
rect via1 3.70 1.94 3.90 2.14
rect metal2 0.80 0.42 1.30 0.86
rect via1 0.85 0.54 1.05 0.74
rect via2 0.85 0.54 1.05 0.74
rect metal2 4.50 1.50 4.80 2.10
rect via1 4.55 1.69 4.75 1.89
rect via2 4.55 1.69 4.75 1.89
rect metal3 0 0.49 $width 0.79
rect metal3 0 1.64 $width 1.94

# ports
pin WWL metal3 0 0.49 0.20 0.79
pin WBL metal2 0.25 5.00 0.45 5.20
pin RWL metal3 0 1.64 0.20 1.94
pin RBL metal2 3.70 5.00 3.90 5.20
pin VDD metal1 0 5.77 0.30 6.30
pin VSS metal1 0 0 0.30 0.30

finish sram7t_cell
