# Aalsig injector layout

source [file join [file dirname [info script]] common.tcl]

# Device sizes (um), as in the injector schematic
set r1_w 4.0;   set r1_l 33.0
set m1_w 5.0;   set m1_l 0.13;  set m1_nf 8
set r2_w 2.0;   set r2_l 56.0

# Floorplan (um): ring width, the clearance inside it, the gap between the
# columns (R1, M1, R2 from left to right) and the width of the INJ strap
set ring_w 1.0
set clearance 1.0
set gap 1.0
set inj_w 2.0

# Output
set out_dir [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out_dir

# Start the layout
cellname rename (UNNAMED) injector
load injector
box values 0 0 0 0

# Set the columns and rows from the sizes
set inner [expr {0.6 + $ring_w}]
set m1_half [expr {$m1_nf * [finger_pitch $m1_l] / 2.0}]
set r1_x [expr {$inner + $clearance + $r1_w / 2.0}]
set m1_x [expr {$r1_x + $r1_w / 2.0 + $gap + $m1_half + 0.15}]
set r2_x [expr {$m1_x + $m1_half + 0.15 + $gap + $r2_w / 2.0}]
set block_w [expr {$r2_x + $r2_w / 2.0 + $clearance + $inner}]

# M1 sits at the top, with R1 and R2 hanging from its bands; the longer
# column sets the height
set r1_reach [expr {$r1_l / 2.0 + 0.2}]
set r2_reach [expr {$r2_l / 2.0 + 0.2}]
set inj_y [expr {$inner + 0.7}]
set m1_y [tcl::mathfunc::max \
    [expr {$inj_y + 2.2 + 2.0 * $r2_reach - 1.9}] \
    [expr {$inner + $clearance + 0.6 + 2.0 * $r1_reach + 1.9}]]
set r1_y [expr {$m1_y - 1.9 - $r1_reach}]
set r2_y [expr {$m1_y + 1.9 - $r2_reach}]
set block_h [expr {$m1_y + 3.6 + 0.6 + $inner}]

puts "injector: [format %.2f $block_w] x [format %.2f $block_h] um"

# Draw the VSS edge ring on Metal1 to Metal3
edge_ring $block_w $block_h $ring_w
rect m3 [expr {$block_w - $inner}] [expr {$inj_y + 2.0}] $block_w [expr {$inj_y + 6.0}]
pin VSS m3 [expr {$block_w - 1.0}] [expr {$inj_y + 2.0}] $block_w [expr {$inj_y + 6.0}]

# Place the switch M1 with TESTIN on the lower band and SW on the upper one.
# The even strips (ends included) have vias on their lower part and the odd
# ones on their upper part, as in the core's MOS.
device m1 sg13_lv_nmos $m1_x $m1_y w $m1_w l $m1_l nf $m1_nf guard 0 conn_gates 1 \
    viagate 100 viadrn +30 viasrc -30
set span [via_span $m1_w $m1_l]
set edge [expr {($span - 0.2) / 2.0 - 0.06}]
set band [expr {$edge - 0.3 * $span + 0.12}]
set m1_left [expr {$m1_x - $m1_half - 0.1}]
set m1_right [expr {$m1_x + $m1_half + 0.1}]
rect m2 $m1_left [expr {$m1_y - $edge}] $m1_right [expr {$m1_y - $band}]
rect m2 $m1_left [expr {$m1_y + $band}] $m1_right [expr {$m1_y + $edge}]

puts "injector: resistors"

# Place R1 from TESTIN down to VSS, its top beside the lower band
resistor r1 rsil $r1_x $r1_y $r1_w $r1_l
set r1_half [expr {$r1_w / 2.0 - 0.07}]
set r1_top [expr {$r1_y + $r1_reach}]
rect m2 [expr {$r1_x - $r1_half}] [expr {$r1_top - 0.145}] $m1_left [expr {$m1_y - $band}]
set r1_bottom [expr {$r1_y - $r1_reach}]
rect m2 0.6 [expr {$r1_bottom - 0.6}] [expr {$r1_x + $r1_half}] [expr {$r1_bottom + 0.145}]

# Place R2 from SW down to INJ, its top beside the upper band
resistor r2 rsil $r2_x $r2_y $r2_w $r2_l
set r2_half [expr {$r2_w / 2.0 - 0.07}]
set r2_top [expr {$r2_y + $r2_reach}]
rect m2 $m1_right [expr {$r2_top - 0.145}] [expr {$r2_x + $r2_half}] [expr {$m1_y + $edge}]

puts "injector: pins"

# Take TESTIN up to TopMetal1 over the top of R1 and out of the top edge
set testin_bottom [expr {$m1_y - $band}]
rect m2 [expr {$r1_x - $r1_half}] $testin_bottom [expr {$r1_x + $r1_half}] [expr {$testin_bottom + 2.0}]
stack [expr {$r1_x - $r1_half}] $testin_bottom [expr {$r1_x + $r1_half}] [expr {$testin_bottom + 2.0}] 2 6
rect m6 [expr {$r1_x - $r1_half}] $testin_bottom [expr {$r1_x + $r1_half}] $block_h
pin TESTIN m6 [expr {$r1_x - $r1_half}] [expr {$block_h - 1.0}] [expr {$r1_x + $r1_half}] $block_h

# Take INJ from the bottom of R2 straight down to the lower edge on TopMetal1
set r2_bottom [expr {$r2_y - $r2_reach}]
set inj_left [expr {$r2_x - $inj_w / 2.0}]
set inj_right [expr {$r2_x + $inj_w / 2.0}]
set via_y [expr {$r2_bottom - 2.2}]
rect m2 $inj_left $via_y $inj_right [expr {$r2_bottom + 0.145}]
stack $inj_left $via_y $inj_right [expr {$via_y + 2.0}] 2 6
rect m6 $inj_left 0 $inj_right [expr {$via_y + 2.0}]
pin INJ m6 $inj_left 0 $inj_right 1.0

# Bring TEST_EN from the left edge on Metal4 to the top gate bar
set gate [expr {$m1_w / 2.0 + 0.075}]
rect m2 [expr {$m1_x - $m1_half}] [expr {$m1_y + $gate}] [expr {$m1_x + $m1_half}] [expr {$m1_y + 3.6}]
stack [expr {$m1_x - 1.0}] [expr {$m1_y + 2.8}] [expr {$m1_x + 1.0}] [expr {$m1_y + 3.6}] 2 4
rect m4 0 [expr {$m1_y + 2.8}] [expr {$m1_x + 1.0}] [expr {$m1_y + 3.6}]
pin TEST_EN m4 0 [expr {$m1_y + 2.8}] 1.0 [expr {$m1_y + 3.6}]

write_layout injector $out_dir
quit -noprompt
