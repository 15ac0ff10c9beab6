# wbl_driver layout for IHP SG13G2

source layout/common.tcl

read_kit_cells
load wbl_driver -force

set width 5.00
set height 13.60

# kit latch, turned: VDD rail up the left side, VSS up the right, D end down
box values 0 0 0 0
getcell sg13g2_dllrq_1 270 child 0 0 parent 4.30um 1.24um

# The kit well stops 0.13 short of x=0. Filling the gap merges it with the
# mirrored neighbour's, which is VDDP too.
rect nwell 0 1.00 0.30 9.16

# rails
rect metal1 0 0.30 $width 0.60
rect metal1 0 0.78 $width 1.06
rect metal1 0 10.39 $width 10.69
rect metal1 0 12.08 $width 12.38

# latch rails to VDD and VSS
rect metal1 0.30 1.00 0.74 1.30
rect metal1 3.85 1.24 4.52 1.50
rect via1 3.90 1.27 4.10 1.47
rect metal2 3.85 0.35 4.15 1.52
rect via1 3.90 0.38 4.10 0.58

# supply straps and their via stacks
rect metal4 1.50 0 2.00 $height
rect metal4 3.00 0 3.50 $height
foreach {x y} {1.65 0.35 3.15 0.82} {
    set x2 [expr {$x + 0.20}]
    set y2 [expr {$y + 0.20}]
    rect via1 $x $y $x2 $y2
    rect via2 $x $y $x2 $y2
    rect via3 $x $y $x2 $y2
    rect metal2 [expr {$x - 0.10}] [expr {$y - 0.05}] [expr {$x2 + 0.10}] [expr {$y2 + 0.15}]
    rect metal3 [expr {$x - 0.10}] [expr {$y - 0.05}] [expr {$x2 + 0.10}] [expr {$y2 + 0.15}]
}

# D track into the latch
rect metal2 1.00 0 1.20 2.27
rect metal2 1.00 2.07 2.69 2.27
rect via1 2.44 2.07 2.64 2.27

# DGATE_N line down to GATE_N
rect metal3 0 2.55 $width 2.85
rect metal2 2.34 2.50 2.74 2.90
rect via1 2.44 2.60 2.64 2.80
rect via2 2.44 2.60 2.64 2.80

# RESET_B held high from the latch's own VDD rail
rect via1 2.60 7.48 2.80 7.68
rect metal2 0.35 7.48 2.85 7.68
rect via1 0.40 7.48 0.60 7.68

# XMP1 / XMN1: DL to DB
# XMP1 sits over the latch's well tie, as far left as it goes, so that its
# well corner stays 1.8 from the VDDW well (NW.b1). Its long source keeps
# the implant around the gate 0.31 clear of the latch's own pSD edge (pSD.b).
rect nwell 0 8.80 1.39 10.40
rect pdiff 0.48 9.15 1.08 10.09
rect ndiff 3.30 9.15 3.60 10.09
rect poly 0.30 9.62 3.78 9.75
rect pdc 0.70 9.22 0.86 9.38
rect pdc 0.70 9.86 0.86 10.02
rect ndc 3.37 9.22 3.53 9.38
rect ndc 3.37 9.86 3.53 10.02
rect metal1 0.30 8.80 0.74 9.38
rect metal1 0.30 9.22 0.91 9.38
rect metal1 4.08 8.80 4.52 9.38
rect metal1 3.32 9.22 4.52 9.38
rect metal1 0.65 9.86 3.58 10.02

# DL from the latch's Q to the gate
rect poly 2.20 9.45 2.50 9.75
rect pc 2.27 9.52 2.43 9.68
rect metal1 2.22 8.50 2.48 9.68

# DB carried on poly under the VSSW rail
rect poly 1.73 9.93 2.03 10.23
rect pc 1.80 10.00 1.96 10.16
rect metal1 1.75 9.86 2.01 10.21
rect poly 1.80 10.23 1.96 10.88
rect poly 1.80 10.75 3.34 10.88
rect poly 3.21 10.75 3.34 11.67

# XMN2: source on VSSW
rect ndiff 2.30 10.41 2.80 11.22
rect ndc 2.47 10.48 2.63 10.64
rect ndc 2.47 10.99 2.63 11.15

# XMP2 in its own well on VDDW, with a tie butted to its source
# The well's lower-left corner keeps 1.8 from both corners of the VDDP well
# (NW.b1). The source row is 0.37 tall so that the pSD edge at the tie clears
# the contacts on both sides by 0.09 (Cnt.g1, Cnt.g2).
rect nwell 3.21 10.89 $width 12.60
rect pdiff 3.52 11.20 4.52 12.04
rect poly 3.21 11.54 4.70 11.67
rect nsd 3.52 12.04 4.52 12.36
rect nsc 4.27 12.13 4.43 12.29
foreach x {3.59 3.93 4.27} {
    rect pdc $x 11.27 [expr {$x + 0.16}] 11.43
}
foreach x {3.59 3.93} {
    rect pdc $x 11.78 [expr {$x + 0.16}] 11.94
}
rect metal1 3.54 11.73 4.14 12.38

# WBL
rect metal1 2.47 10.94 2.63 11.48
rect metal1 2.40 11.22 4.51 11.48
rect via1 2.45 11.25 2.65 11.45
rect metal2 0.25 11.25 2.70 11.45
rect metal2 0.25 11.25 0.45 $height

# Q of the sense block passes through
rect metal2 4.40 0 4.60 $height

# ports
pin D metal2 1.00 0.30 1.20 0.50
pin DGATE_N metal3 0 2.55 0.20 2.85
pin WBL metal2 0.25 12.80 0.45 13.00
pin VDD metal1 0 0.78 0.30 1.06
pin VDDW metal1 0 12.08 0.30 12.38
pin VSSW metal1 0 10.39 0.30 10.69
pin VSS metal1 0 0.30 0.30 0.60

report_drc

cd $out
gds write wbl_driver.gds

# save stamps the latch with the time of the run. We put back the stamp of
# the kit GDS, in the file and in the block, so that a later script finds
# no timestamp mismatch whether it reads the kit GDS or this .mag.
set stamp [cellname timestamp sg13g2_dllrq_1]
load sg13g2_dllrq_1
save sg13g2_dllrq_1.mag
set file [open sg13g2_dllrq_1.mag]
set text [read $file]
close $file
regsub {\ntimestamp [0-9]+\n} $text "\ntimestamp $stamp\n" text
set file [open sg13g2_dllrq_1.mag w]
puts -nonewline $file $text
close $file
cellname timestamp sg13g2_dllrq_1 $stamp
load wbl_driver
save wbl_driver.mag
quit -noprompt
