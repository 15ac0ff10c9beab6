# sram7t_cell layout for IHP SG13G2, 5.00 by 3.36 um, VSS edge at y = 0

source layout/common.tcl
load sram7t_cell -force

set width 5.00
set height 3.36

# A via is drawn as Magic's 0.20 um via box; the metals around it reach
# 0.045 um past it along the wire.

# Every other row is mirrored, so shapes on the VSS and WBL edges are drawn
# whole and reach past them; the neighbour draws the same shapes there.

# ---- NB: VSS | Q | QB, gate along x ---------------------------------------
rect ndiff 0.37 -0.15 3.37 0.66
rect ndc 0.44 -0.08 3.30 0.08
rect ndc 0.80 0.43 3.30 0.59
# gate Q, which rises on the left and runs along y = 0.73 to PB's gate
rect poly 0.17 0.19 3.55 0.32
rect poly 0.17 0.19 0.30 0.86
rect poly 0.17 0.73 1.18 0.86

# substrate tie on the VSS edge, shared with the mirrored row
rect psd 4.42 -0.25 4.92 0.25
rect psc 4.59 -0.08 4.75 0.08

# ---- NL: VSS | QB | Q, gate along y ----------------------------------------
rect ndiff 3.845 -0.15 4.145 0.15
rect ndc 3.915 -0.08 4.075 0.08
rect ndiff 3.92 0.15 4.07 1.79
# the drain's pad sits left of the channel, clear of NR's gate
rect ndiff 3.77 1.79 4.07 2.09
rect ndc 3.84 1.86 4.00 2.02
rect poly 3.74 0.22 4.25 1.72
# contact pad of QB on the gate's left
rect poly 3.55 0.70 3.85 1.00
rect pc 3.62 0.77 3.78 0.93

# ---- n-well on VDDC: QB | PB | VDDC | PL | Q, and the well tie -------------
# The band keeps 1.94 um and 2.94 um to the mirrored rows' wells, past the
# 1.8 um that wells of two nets need (NW.b1).
rect nwell 0 0.97 3.45 1.89
rect pdiff 0.31 1.355 2.29 1.505
# PB is 0.2 um wide, PL 0.15 um
rect pdiff 0.61 1.33 1.25 1.53
rect pdiff 0.31 1.28 0.61 1.58
rect pdc 0.38 1.35 0.54 1.51
rect pdiff 1.25 1.28 1.55 1.58
rect pdc 1.32 1.35 1.48 1.51
rect pdiff 1.99 1.28 2.29 1.58
rect pdc 2.06 1.35 2.22 1.51
# PB, gate Q: the poly from NB's gate, with a contact above the strip
rect poly 0.68 0.73 1.18 1.95
rect pc 0.85 1.72 1.01 1.88
# PL, gate QB: contact below the strip
rect poly 1.62 0.91 1.92 1.685
rect pc 1.69 0.98 1.85 1.14
# well tie on VDDC
rect nsd 2.50 1.255 2.85 1.605
rect nsc 2.595 1.35 2.755 1.51

# ---- NW: Q | WWL | WBL, gate along x -----------------------------------------
rect ndiff 0.41 2.70 3.41 3.51
rect ndc 0.80 2.77 3.25 2.93
rect ndc 0.80 3.28 3.25 3.44
rect poly 0.04 3.04 3.59 3.17
rect poly 0.04 2.965 0.34 3.265
rect pc 0.11 3.035 0.27 3.195

# ---- read stack: RBL | NR | RS | NG | VSS, gates along y -------------------
rect ndiff 3.80 2.30 4.92 2.90
rect ndc 3.87 2.37 4.03 2.83
rect ndc 4.69 2.37 4.85 2.83
# NR, gate RWL, contact above
rect poly 4.14 2.12 4.27 3.08
rect poly 3.97 2.97 4.27 3.27
rect pc 4.04 3.04 4.20 3.20
# NG, gate QB: down beside NL's drain and into NL's gate
rect poly 4.45 1.47 4.58 3.08
rect poly 4.20 1.47 4.58 1.60

# ---- metal1 ------------------------------------------------------------------
# VSS rail, and the read stack's VSS down the right edge
rect metal1 0 -0.10 $width 0.10
rect metal1 4.69 -0.10 4.85 2.88
# QB: NB's drains, PB's drain, PL's gate, NL's and NG's gate
rect metal1 0.38 0.43 3.83 0.59
rect metal1 3.57 0.43 3.83 0.93
rect metal1 0.38 0.43 0.54 1.51
rect metal1 0.33 1.35 0.59 1.51
rect metal1 1.69 0.43 1.85 1.14
rect metal1 1.64 0.98 1.90 1.14
# Q: PB's gate, PL's drain, NL's drain, NW's drains
rect metal1 0.80 1.72 4.00 1.88
rect metal1 3.84 1.72 4.00 2.07
rect metal1 2.06 1.30 2.22 2.93
rect metal1 0.75 2.77 3.30 2.93
# VDDC: PB's and PL's sources and the well tie, to Metal2
rect metal1 1.14 1.325 1.60 1.535
rect metal1 2.45 1.325 2.91 1.535
# WBL row on the edge
rect metal1 0.705 3.255 3.30 3.465
# RBL
rect metal1 3.82 2.37 4.08 2.83
rect metal1 3.505 2.50 4.08 2.71
# WWL and RWL gate contacts
rect metal1 0.045 3.01 0.505 3.22
rect metal1 3.90 3.015 4.36 3.225

# ---- metal2 and vias -----------------------------------------------------
# WBL along the column
rect metal2 0.75 0 0.95 3.505
rect via1 0.75 3.26 0.95 3.46
# RBL along the column
rect metal2 3.55 0 3.75 $height
rect via1 3.55 2.505 3.75 2.705
# VDDC strap from the sources to the tie, and down to the Metal3 rail
rect metal2 1.255 1.33 2.82 1.53
rect via1 1.30 1.33 1.50 1.53
rect via1 2.575 1.33 2.775 1.53
rect metal2 1.805 0.86 2.095 1.53
rect via2 1.85 0.905 2.05 1.105
# WWL: gate contact to its Metal3 track
rect metal2 0.045 2.71 0.335 3.25
rect via1 0.09 3.015 0.29 3.215
rect via2 0.09 2.755 0.29 2.955
# RWL: gate contact down to its Metal3 track
rect metal2 3.975 1.81 4.265 3.255
rect via1 4.02 3.02 4.22 3.22
rect via2 4.02 1.855 4.22 2.055

# ---- metal3 rails along the row -------------------------------------------
# spread over the cell's height, so that a wordline couples little to its
# own row's other line and to the mirrored row's across the WBL edge
rect metal3 0 0.85 $width 1.15
rect metal3 0 1.85 $width 2.06
rect metal3 0 2.75 $width 2.96

# ---- ports ---------------------------------------------------------------
pin WWL metal3 0 2.75 0.20 2.96
pin WBL metal2 0.75 1.90 0.95 2.10
pin RWL metal3 0 1.85 0.20 2.06
pin RBL metal2 3.55 1.90 3.75 2.10
pin VDD metal3 0 0.85 0.20 1.15
pin VSS metal1 0 -0.10 0.30 0.10

finish sram7t_cell
