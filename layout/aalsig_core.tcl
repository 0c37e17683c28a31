# Aalsig core layout

source [file join [file dirname [info script]] common.tcl]

# Device sizes (um), as in lna_rf and bias
set m1_w 5.0;   set m1_l 0.13;  set m1_nf 24
set m2_w 5.0;   set m2_l 0.13;  set m2_nf 20
set cin_side 58.0
set cg1_side 58.0
set cmid_side 15.45
set cout_side 41.84
set csn_side 8.2
set c5_side 75.0
set c6_side 75.0
set c7_side 75.0
set rg1_w 0.5;  set rg1_l 142.0
set rg2_w 0.5;  set rg2_l 726.0; set rg2_bars 11
set rdq1_w 2.0; set rdq1_l 1.95
set rdq2_w 2.0; set rdq2_l 1.89
set rsn_w 8.0;  set rsn_l 4.4
set rs2_w 50.0; set rs2_l 0.5
set rf1_w 20.0; set rf1_l 0.5
set rf2_w 40.0; set rf2_l 0.5
set r8_w 70.0;  set r8_l 0.5
set mp_w 20.0;      set mp_l 0.5;   set mp_nf 2
set mpb1_w 184.24;   set mpb1_nf 16
set mpb2_w 369.72;   set mpb2_nf 39
set mpw_w 0.5;      set mpw_l 20.0
set mn_l 1.0;       set mn1_w 4.0;  set mn2_w 16.0; set mn2_nf 4
set mns_w 2.0;      set ms_w 1.0
set mr_w 5.0;       set mr_l 0.13
set rb_w 1.0;   set rb_l 20.5
set rr1_w 2.0;  set rr1_l 1.53
set rr2_w 2.5;  set rr2_l 0.5

# PMOS mirror row, left to right: units of MPB1 (b1, two fingers), MPB2 (b2,
# three fingers), MP1, MP2 and MPD (one unit each), with a dummy (d) at each end
set pmos_row {d b2 b1 b2 b1 b2 b2 b1 b2 b1 b2 mp1 mpd mp2 b2 b2 b1 b2 b1 b2 b2 b1 b2 b1 b2 d}

# Floorplan (um): the core outline and the centre line of the RF row. The rest
# follows from the device sizes: the RF row runs from the left edge, the VSS
# rail sits under it, the decoupling hangs from the rail, and the VDD bus and
# the bias hang from the decoupling.
set core_w 300.0
set core_h 300.0
set rf_y 262.0
set rail_y [tcl::mathfunc::min \
    [expr {$rf_y - [tcl::mathfunc::max $cin_side $cmid_side $cout_side] / 2.0 - 3.1}] \
    [expr {$rf_y - $cmid_side / 2.0 - 7.1 - [tcl::mathfunc::max $rdq1_l $rdq2_l]}]]

# Output
set out_dir [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out_dir

# Multi-finger MOS with a shorted dummy at each end. The even diffusion strips
# (ends included) get vias on their lower part and the odd ones on their upper
# part, and a Metal2 band across each part joins them. Returns the geometry.
proc mos {name type x y w l nf} {
    device $name $type $x $y w $w l $l nf $nf guard 0 conn_gates 1 \
        viagate 100 viadrn +30 viasrc -30
    set pitch [finger_pitch $l]
    set half [expr {$nf * $pitch / 2.0}]
    set span [via_span $w $l]
    set edge [expr {($span - 0.2) / 2.0}]
    set outer [expr {$edge - 0.06}]
    set inner [expr {$edge - 0.3 * $span + 0.06}]
    set left [expr {$x - $half - 0.1}]
    set right [expr {$x + $half + 0.1}]
    set low [list $left [expr {$y - $outer}] $right [expr {$y - $inner}]]
    set high [list $left [expr {$y + $inner}] $right [expr {$y + $outer}]]
    rect m2 {*}$low
    rect m2 {*}$high

    # dummies, each under one Metal1 plate
    set offset [expr {$half + $pitch / 2.0 + 0.56}]
    set plate_x [expr {$pitch / 2.0 + 0.13}]
    set plate_y [expr {$w / 2.0 + 0.37}]
    foreach side {-1 1} suffix {a b} {
        set dummy_x [expr {$x + $side * $offset}]
        device ${name}_dummy_$suffix $type $dummy_x $y w $w l $l nf 1 guard 0 \
            viagate 0 viadrn 0 viasrc 0
        rect m1 [expr {$dummy_x - $plate_x}] [expr {$y - $plate_y}] \
            [expr {$dummy_x + $plate_x}] [expr {$y + $plate_y}]
    }

    # ring around the group
    set ring_x [expr {$offset + $pitch / 2.0 + 0.15 + 0.6}]
    set ring_y [expr {$w / 2.0 + 0.37 + 0.6}]
    set box [ring [expr {$x - $ring_x}] [expr {$y - $ring_y}] [expr {$x + $ring_x}] [expr {$y + $ring_y}]]

    # tie the dummies to the ring
    foreach side {-1 1} {
        set dummy_x [expr {$x + $side * $offset}]
        rect m1 [expr {$dummy_x - 0.2}] [expr {$y + $plate_y}] [expr {$dummy_x + 0.2}] [expr {$y + $ring_y + 0.1}]
    }
    return [dict create low $low high $high ring $box gate [expr {$w / 2.0 + 0.22}] \
        left $left right $right]
}

# Outer half-width of the ring that mos draws
proc mos_reach {l nf} {
    set pitch [finger_pitch $l]
    return [expr {$nf * $pitch / 2.0 + $pitch + 0.56 + 0.15 + 0.6 + 0.6}]
}

# Gate column beside a MOS: Metal2 from both gate bars to a pad stacked up to TopMetal1
proc gate_column {geometry x y side} {
    set gate [dict get $geometry gate]
    lassign [dict get $geometry ring] rx1 ry1 rx2 ry2
    if {$side > 0} {
        set column [expr {$rx2 + 1.2}]
    } else {
        set column [expr {$rx1 - 1.2}]
    }
    foreach sign {-1 1} {
        rect m2 $x [expr {$y + $sign * $gate - 0.1}] $column [expr {$y + $sign * $gate + 0.1}]
    }
    rect m2 [expr {$column - 0.3}] [expr {$y - $gate - 0.1}] [expr {$column + 0.3}] [expr {$y + $gate + 0.1}]
    stack [expr {$column - 0.9}] [expr {$y - $gate - 0.1}] [expr {$column + 0.9}] [expr {$y + 1.0}] 2 6
    return $column
}

# Up-link from the NMOS section to a track: Metal3 to below the tracks, then Metal5
proc uplink {x y track} {
    global link_y
    vwire m3 $x $y [expr {$link_y + 0.3}]
    stack [expr {$x - 0.3}] [expr {$link_y - 0.3}] [expr {$x + 0.3}] [expr {$link_y + 0.3}] 3 5
    vwire m5 $x $link_y $track 0.3
    stack [expr {$x - 0.3}] [expr {$track - 0.3}] [expr {$x + 0.3}] [expr {$track + 0.3}] 4 5
}

# Metal2 from a point down to the bottom of the NMOS ring
proc to_ring {x y} {
    global ring_bottom
    vwire m2 $x [expr {$ring_bottom + 0.1}] $y 0.1
    stack [expr {$x - 0.25}] [expr {$ring_bottom + 0.05}] [expr {$x + 0.25}] [expr {$ring_bottom + 0.55}] 1 2
}

# Place an NMOS dummy and tie it down to the ring
proc ring_dummy {name center top w l} {
    set cover [dummy_unit $name sg13_lv_nmos $center $top $w $l]
    stack [expr {$center - 0.3}] [lindex $cover 1] [expr {$center + 0.3}] [expr {[lindex $cover 1] + 0.6}] 1 2
    to_ring $center [expr {[lindex $cover 1] + 0.6}]
}

# Start the layout
cellname rename (UNNAMED) aalsig_core
load aalsig_core
box values 0 0 0 0

puts "aalsig_core: RF row"

# Draw the edge ring on Metal1 to Metal3 and the VSS rail under the RF row
edge_ring $core_w $core_h 2.0
foreach level {m2 m3} {
    rect $level 2.0 [expr {$rail_y - 2.0}] [expr {$core_w - 2.0}] [expr {$rail_y + 2.0}]
}

# Place Cin with RFIN on its top plate and S1 on its bottom plate
set cin_x [expr {8.0 + 0.6 + $cin_side / 2.0}]
set cin_top [mim cin $cin_x $rf_y $cin_side]
lassign [plate $cin_x $rf_y $cin_side] - - cin_right -
rect m6 0 [expr {$rf_y - 4.0}] [expr {[lindex $cin_top 0] + 1.0}] [expr {$rf_y + 4.0}]
pin RFIN m6 0 [expr {$rf_y - 4.0}] 1.0 [expr {$rf_y + 4.0}]

set s1_left [expr {$cin_right + 2.3}]
set s1_right [expr {$s1_left + 4.0}]
rect m5 $cin_right [expr {$rf_y - 14.0}] $s1_right [expr {$rf_y - 4.0}]
stack $s1_left [expr {$rf_y - 14.0}] $s1_right [expr {$rf_y - 4.0}] 5 6
rect m6 $s1_left [expr {$rf_y - 14.0}] $s1_right $core_h
pin S1 m6 $s1_left [expr {$core_h - 1.0}] $s1_right $core_h

# Strap a drain band up to TopMetal1 and run its bar to the pin on the top edge
proc drain_bar {name device x} {
    set y [expr {[lindex [dict get $device ring] 3] + 1.5}]
    set left [dict get $device left]
    set right [dict get $device right]
    rect m5 $left [lindex [dict get $device high] 1] $right [expr {$y + 2.0}]
    stack $left $y $right [expr {$y + 2.0}] 5 6
    set bar [expr {$x - 2.0}]
    rect m6 $bar $y [expr {$bar + 4.0}] $::core_h
    pin $name m6 $bar [expr {$::core_h - 1.0}] [expr {$bar + 4.0}] $::core_h
    return $y
}

# Place M1 (CG) with S1 below, D1 above and G1 on the right
set m1_x [expr {$s1_right + 2.0 + [mos_reach $m1_l $m1_nf]}]
set m1 [mos m1 sg13_lv_nmos $m1_x $rf_y $m1_w $m1_l $m1_nf]
lassign [dict get $m1 ring] - m1_ring_bottom m1_ring_right m1_ring_top
set m1_left [dict get $m1 left]
set m1_right [dict get $m1 right]
foreach band {low high} {
    stack {*}[dict get $m1 $band] 2 5
}
set s1_y [expr {$m1_ring_bottom - 1.0}]
rect m5 $m1_left [expr {$s1_y - 2.0}] $m1_right [lindex [dict get $m1 low] 3]
stack $m1_left [expr {$s1_y - 2.0}] $m1_right $s1_y 5 6
rect m6 $s1_left [expr {$s1_y - 2.0}] $m1_right $s1_y

set d1_y [drain_bar D1 $m1 $m1_x]
set g1_column [gate_column $m1 $m1_x $rf_y 1]

# Place Cmid between D1 and G2
set cmid_x [expr {$g1_column + 0.9 + 1.9 + 0.6 + $cmid_side / 2.0}]
set cmid_top [mim cmid $cmid_x $rf_y $cmid_side]
lassign [plate $cmid_x $rf_y $cmid_side] cmid_left cmid_bottom cmid_right -
rect m6 $m1_right $d1_y [expr {[lindex $cmid_top 0] + 1.0}] [expr {$d1_y + 2.0}]

# Place M2 (CS) with G2 from the left, D2 above and its source below
set m2_x [expr {$cmid_right + 7.54 + 1.2 + [mos_reach $m2_l $m2_nf]}]
set m2 [mos m2 sg13_lv_nmos $m2_x $rf_y $m2_w $m2_l $m2_nf]
lassign [dict get $m2 ring] m2_ring_left m2_ring_bottom m2_ring_right m2_ring_top
set m2_left [dict get $m2 left]
set m2_right [dict get $m2 right]
foreach band {low high} {
    stack {*}[dict get $m2 $band] 2 5
}
set g2_column [gate_column $m2 $m2_x $rf_y -1]
set g2_left [expr {[lindex $cmid_top 2] + 2.6}]
rect m5 $cmid_right [expr {$rf_y - 6.0}] [expr {$g2_column - 0.9}] [expr {$rf_y + 2.0}]
stack $g2_left [expr {$rf_y - 6.0}] [expr {$g2_column - 0.9}] [expr {$rf_y + 2.0}] 5 6
rect m6 $g2_left [expr {$rf_y - 6.0}] [expr {$g2_column + 0.9}] [expr {$rf_y + 2.0}]

set d2_y [drain_bar D2 $m2 $m2_x]

# Place Cout from D2 to RFOUT
set cout_x [expr {$m2_ring_right + 2.5 + 0.6 + $cout_side / 2.0}]
set cout_top [mim cout $cout_x $rf_y $cout_side]
lassign [plate $cout_x $rf_y $cout_side] - cout_bottom cout_right -
rect m6 $m2_right $d2_y [expr {[lindex $cout_top 0] + 1.0}] [expr {$d2_y + 2.0}]
set rfout_left [expr {[lindex $cout_top 2] + 2.6}]
rect m5 $cout_right [expr {$rf_y - 4.0}] [expr {$rfout_left + 4.0}] [expr {$rf_y + 4.0}]
stack $rfout_left [expr {$rf_y - 4.0}] [expr {$rfout_left + 4.0}] [expr {$rf_y + 4.0}] 5 6
rect m6 $rfout_left [expr {$rf_y - 4.0}] $core_w [expr {$rf_y + 4.0}]
pin RFOUT m6 [expr {$core_w - 1.0}] [expr {$rf_y - 4.0}] $core_w [expr {$rf_y + 4.0}]

# Place the output snubber under the RFOUT bar: Rsn from the bar, Csn to the rail
set csn_x [expr {$rfout_left + 20.0}]
set csn_y [expr {$rail_y + 2.0 + 4.0 + 0.6 + $csn_side / 2.0}]
set csn_top [mim csn $csn_x $csn_y $csn_side]
lassign [plate $csn_x $csn_y $csn_side] - csn_bottom csn_right -
rect m5 [expr {$csn_x - 2.0}] [expr {$rail_y - 1.6}] [expr {$csn_x + 2.0}] [expr {$csn_bottom + 0.5}]
stack [expr {$csn_x - 2.0}] [expr {$rail_y - 1.6}] [expr {$csn_x + 2.0}] [expr {$rail_y + 1.6}] 3 5

set rsn_x [expr {$csn_right + 3.0 + $rsn_w / 2.0}]
set reach [expr {$rsn_l / 2.0 + 0.28}]
set rsn_y [expr {$csn_y + $reach}]
resistor rsn rppd $rsn_x $rsn_y $rsn_w $rsn_l
set half [expr {$rsn_w / 2.0}]
set top [expr {$rsn_y + $reach}]
stack [expr {$rsn_x - $half}] [expr {$top - 0.18}] [expr {$rsn_x + $half}] [expr {$top + 1.9}] 2 6
rect m6 [expr {$rsn_x - $half}] [expr {$top - 0.18}] [expr {$rsn_x + $half}] [expr {$rf_y - 3.0}]
set bottom [expr {$rsn_y - $reach}]
stack [expr {$rsn_x - $half}] [expr {$bottom - 1.9}] [expr {$rsn_x + $half}] [expr {$bottom + 0.18}] 2 6
rect m6 [expr {[lindex $csn_top 2] - 1.0}] [expr {$bottom - 1.9}] [expr {$rsn_x + $half}] [expr {$bottom + 0.18}]

puts "aalsig_core: decoupling and supply filters"

# Place Cg1 and the stage decoupling under the rail, bottom plates on VSS
set plate_top [expr {$rail_y - 2.0 - 1.5}]
set c5_x [expr {4.0 + 0.6 + $c5_side / 2.0}]
set c5_y [expr {$plate_top - 0.6 - $c5_side / 2.0}]
set c5_top [mim c5 $c5_x $c5_y $c5_side]
lassign [plate $c5_x $c5_y $c5_side] - c5_bottom c5_right -
set cg1_x [expr {$c5_right + 2.8 + 0.6 + $cg1_side / 2.0}]
set cg1_y [expr {$plate_top - 0.6 - $cg1_side / 2.0}]
set cg1_top [mim cg1 $cg1_x $cg1_y $cg1_side]
lassign [plate $cg1_x $cg1_y $cg1_side] - cg1_bottom cg1_right -
set c6_x [expr {$core_w - 4.0 - 0.6 - $c6_side / 2.0}]
set c6_y [expr {$plate_top - 0.6 - $c6_side / 2.0}]
set c6_top [mim c6 $c6_x $c6_y $c6_side]
lassign [plate $c6_x $c6_y $c6_side] c6_left c6_bottom - -

foreach x [list $c5_x [expr {$cg1_x + 18.0}] $c6_x] {
    rect m5 [expr {$x - 8.0}] $plate_top [expr {$x + 8.0}] [expr {$rail_y + 1.6}]
    stack [expr {$x - 8.0}] [expr {$rail_y - 1.6}] [expr {$x + 8.0}] [expr {$rail_y + 1.6}] 3 5
}

pin VDD1 m6 0 [expr {$c5_y - 4.0}] [expr {[lindex $c5_top 0] + 1.0}] [expr {$c5_y + 4.0}]
pin VDD2 m6 [expr {[lindex $c6_top 2] - 1.0}] [expr {$c6_y - 4.0}] $core_w [expr {$c6_y + 4.0}]

# Run G1 down to the top plate of Cg1
rect m6 [expr {$g1_column - 0.9}] [expr {[lindex $cg1_top 3] - 1.0}] [expr {$g1_column + 0.9}] [expr {$rf_y - [dict get $m1 gate] - 0.1}]

# Place Rdq1 (VDD1 to D1) under the left edge of Cmid
set rdq1_x [expr {$cmid_left + 5.5}]
set reach [expr {$rdq1_l / 2.0 + 0.28}]
set rdq1_y [expr {$rail_y + 3.2 + $reach}]
resistor rdq1 rppd $rdq1_x $rdq1_y $rdq1_w $rdq1_l
set top [expr {$rdq1_y + $reach}]
stack [expr {$rdq1_x - 1.8}] [expr {$top - 0.18}] [expr {$rdq1_x + 1.8}] [expr {$top + 1.9}] 2 6
rect m6 [expr {$rdq1_x - 1.8}] [expr {$top - 0.18}] [expr {$rdq1_x + 1.8}] [expr {[lindex $cmid_top 1] + 1.0}]
set bottom [expr {$rdq1_y - $reach}]
stack [expr {$rdq1_x - 1.4}] [expr {$rail_y + 2.6}] [expr {$rdq1_x + 1.4}] [expr {$bottom + 0.18}] 2 4
set vdd1_x [expr {$cin_right + 2.3}]
rect m4 $vdd1_x [expr {$rail_y + 2.6}] [expr {$rdq1_x + 1.4}] [expr {$bottom + 0.18}]
rect m6 $vdd1_x [expr {[lindex $c5_top 3] - 1.0}] [expr {$vdd1_x + 4.0}] [expr {$bottom + 0.18}]
stack $vdd1_x [expr {$bottom - 1.7}] [expr {$vdd1_x + 4.0}] [expr {$bottom + 0.18}] 4 6

# Place Rs2 from the source of M2 to VSS, right of the G2 tab
set g2_tab [expr {$g2_column - 3.8}]
set rs2_x [expr {$g2_tab + 2.0 + $rs2_w / 2.0}]
set rs2_y [expr {$rail_y + 4.0}]
set reach [resistor rs2 rsil $rs2_x $rs2_y $rs2_w $rs2_l]
set top [expr {$rs2_y + $reach}]
set half [expr {$rs2_w / 2.0 - 0.1}]
rect m5 $m2_left [expr {$top - 0.18}] $m2_right [lindex [dict get $m2 low] 3]
stack $m2_left [expr {$top - 0.18}] $m2_right [expr {$top + 1.8}] 2 5
rect m2 [expr {$rs2_x - $half}] [expr {$rail_y + 1.0}] [expr {$rs2_x + $half}] [expr {$rs2_y - $reach + 0.18}]

# Place Rdq2 (VDD2 to D2) right of Rs2
set rdq2_x [expr {$rs2_x + $rs2_w / 2.0 + 3.0 + $rdq2_w / 2.0}]
set reach [expr {$rdq2_l / 2.0 + 0.28}]
set rdq2_y [expr {$rail_y + 3.2 + $reach}]
resistor rdq2 rppd $rdq2_x $rdq2_y $rdq2_w $rdq2_l
set top [expr {$rdq2_y + $reach}]
set half [expr {$rdq2_w / 2.0}]
stack [expr {$rdq2_x - $half}] [expr {$top - 0.18}] [expr {$rdq2_x + $half}] [expr {$top + 1.9}] 2 6
set d2_tab [expr {[lindex $cout_top 2] - 3.5}]
rect m6 $d2_tab [expr {$top - 0.18}] [expr {$rdq2_x + $half}] [expr {$top + 1.9}]
rect m6 $d2_tab [expr {$top - 0.18}] [expr {$d2_tab + 3.0}] [expr {[lindex $cout_top 1] + 1.0}]
set bottom [expr {$rdq2_y - $reach}]
stack [expr {$rdq2_x - $half + 0.3}] [expr {$rail_y + 2.6}] [expr {$rdq2_x + $half - 0.3}] [expr {$bottom + 0.18}] 2 4
set vdd2_x [expr {$c6_left + 3.0}]
rect m4 [expr {$rdq2_x - $half + 0.3}] [expr {$rail_y + 2.6}] [expr {$vdd2_x + 4.0}] [expr {$bottom + 0.18}]
rect m6 $vdd2_x [expr {[lindex $c6_top 3] - 1.0}] [expr {$vdd2_x + 4.0}] [expr {$bottom + 0.18}]
stack $vdd2_x [expr {$bottom - 1.7}] [expr {$vdd2_x + 4.0}] [expr {$bottom + 0.18}] 4 6

# Fold Rg2 into rsil bars right of Cg1, joined end to end on Metal2. The
# extraction keeps one device per bar, so the simulation sees the bar's
# distributed capacitance at G2 instead of one lumped end.
set bar_l [expr {$rg2_l / $rg2_bars}]
set bar_pitch 0.8
set reach [expr {$bar_l / 2.0 + 0.2}]
set rg2_left [expr {$cg1_right + 10.0}]
set rg2_y [expr {$plate_top - 2.0 - $reach}]
for {set k 0} {$k < $rg2_bars} {incr k} {
    set x [expr {$rg2_left + $k * $bar_pitch}]
    resistor rg2_$k rsil $x $rg2_y $rg2_w $bar_l
    if {$k + 1 < $rg2_bars} {
        set end [expr {$k % 2 ? $rg2_y + $reach : $rg2_y - $reach}]
        rect m2 [expr {$x - 0.18}] [expr {$end - 0.145}] [expr {$x + $bar_pitch + 0.18}] [expr {$end + 0.145}]
    }
}

# Take G2 from the top of the left bar over the rail to the G2 tab
set g2_end [expr {$rg2_y + $reach}]
set g2_y [expr {$rail_y + 10.0}]
stack [expr {$rg2_left - 0.3}] [expr {$g2_end - 0.145}] [expr {$rg2_left + 0.3}] [expr {$g2_end + 0.6}] 2 4
vwire m4 $rg2_left $g2_end [expr {$g2_y + 0.3}] 0.3
rect m4 [expr {$g2_tab - 0.3}] [expr {$g2_y - 0.3}] [expr {$rg2_left + 0.3}] [expr {$g2_y + 0.3}]
vwire m4 $g2_tab [expr {$g2_y - 0.3}] [expr {$rf_y - 5.0}] 0.3
stack [expr {$g2_tab - 0.6}] [expr {$rf_y - 6.0}] [expr {$g2_tab + 0.6}] [expr {$rf_y - 5.0}] 4 5

# Let VB2 in at the bottom of the right bar
set vb2_x [expr {$rg2_left + ($rg2_bars - 1) * $bar_pitch}]
set vb2_top [expr {$rg2_y - $reach}]
stack [expr {$vb2_x - 0.3}] [expr {$vb2_top - 1.2}] [expr {$vb2_x + 0.3}] [expr {$vb2_top + 0.18}] 2 4

# Feed C5 and C6 from the VDD bus through Rf1 and Rf2
set bus_y [expr {$c5_bottom - 8.8}]
rect m4 0 [expr {$bus_y - 1.5}] [expr {$core_w - 4.0}] [expr {$bus_y + 1.5}]
pin VDD m4 0 [expr {$bus_y - 1.5}] 1.0 [expr {$bus_y + 1.5}]
foreach name {rf1 rf2} x [list $c5_x $c6_x] w [list $rf1_w $rf2_w] l [list $rf1_l $rf2_l] top_plate [list $c5_top $c6_top] {
    set y [expr {$bus_y + 3.5}]
    set reach [resistor $name rppd $x $y $w $l]
    set half [expr {$w / 2.0}]
    stack [expr {$x - $half}] [expr {$y + $reach - 0.18}] [expr {$x + $half}] [expr {$y + $reach + 2.0}] 2 6
    rect m6 [expr {$x - $half}] [expr {$y + $reach - 0.18}] [expr {$x + $half}] [expr {[lindex $top_plate 1] + 1.0}]
    stack [expr {$x - $half}] [expr {$bus_y - 1.5}] [expr {$x + $half}] [expr {$y - $reach + 0.18}] 2 4
}

# Place C7 and its damping resistor R8 right of the bias
set c7_x $c6_x
set c7_y [expr {$bus_y - 7.5 - 0.6 - $c7_side / 2.0}]
set c7_top [mim c7 $c7_x $c7_y $c7_side]
lassign [plate $c7_x $c7_y $c7_side] c7_left c7_bottom c7_right c7_plate_top
rect m6 [expr {$c7_x - 8.0}] [expr {[lindex $c7_top 3] - 1.0}] [expr {$c7_x + 8.0}] [expr {$bus_y + 1.5}]
stack [expr {$c7_x - 8.0}] [expr {$c7_plate_top + 2.0}] [expr {$c7_x + 8.0}] [expr {$bus_y + 1.5}] 4 6
set r8_y [expr {$c7_bottom - 4.5}]
set reach [resistor r8 rppd $c7_x $r8_y $r8_w $r8_l]
set half [expr {$r8_w / 2.0 - 0.1}]
rect m5 [expr {$c7_x - $half}] [expr {$r8_y + $reach - 0.18}] [expr {$c7_x + $half}] [expr {$c7_bottom + 0.5}]
stack [expr {$c7_x - $half}] [expr {$r8_y + $reach - 0.18}] [expr {$c7_x + $half}] [expr {$r8_y + $reach + 2.0}] 2 5
foreach offset {-30 0 30} {
    rect m2 [expr {$c7_x + $offset - 5.0}] 2.0 [expr {$c7_x + $offset + 5.0}] [expr {$r8_y - $reach + 0.18}]
}

puts "aalsig_core: bias"

# Set the bias rows and tracks under the VDD bus
set pmos_top [expr {$bus_y - 9.5}]
set bias_left 14.0
set tracks [dict create]
foreach net {pgate ngate VB1 VB2 IDET} k {0 1 2 3 4} {
    dict set tracks $net [expr {$pmos_top - 11.5 - 1.2 * $k}]
}
set link_y [expr {[dict get $tracks IDET] - 1.6}]

set b1_w [finger_width $mpb1_w $mpb1_nf]
set b2_w [finger_width $mpb2_w $mpb2_nf]
set mp_fw [finger_width $mp_w $mp_nf]
set kinds [dict create \
    b1 [list $b1_w 2 VB1] b2 [list $b2_w 3 VB2] \
    mp1 [list $mp_fw $mp_nf pgate] mp2 [list $mp_fw $mp_nf ngate] mpd [list $mp_fw $mp_nf IDET] \
    d [list $b2_w 1 VDD]]

# Check that the row holds every finger of the schematic
set fingers [dict create b1 0 b2 0]
foreach kind $pmos_row {
    if {[dict exists $fingers $kind]} {
        dict incr fingers $kind [lindex [dict get $kinds $kind] 1]
    }
}
if {[dict get $fingers b1] != $mpb1_nf || [dict get $fingers b2] != $mpb2_nf} {
    error "pmos_row holds [dict get $fingers b1] MPB1 and [dict get $fingers b2] MPB2 fingers"
}

set pitch [finger_pitch $mp_l]
set x $bias_left
set count 0
set drains {}
set vdd_x {}
set row_strips {}
foreach kind $pmos_row {
    lassign [dict get $kinds $kind] w nf net
    set half [expr {$nf * $pitch / 2.0 + 0.46}]
    set center [expr {$x + $half}]
    incr count
    if {$kind eq "d"} {
        dummy_unit pd$count sg13_lv_pmos $center $pmos_top $w $mp_l
        stack [expr {$center - 0.4}] [expr {$pmos_top - 2.3}] [expr {$center + 0.4}] [expr {$pmos_top - 0.7}] 1 3
    } else {
        set strips [unit p${kind}_$count sg13_lv_pmos $center $pmos_top $w $mp_l $nf]
        lappend row_strips {*}$strips
        set odd {}
        foreach strip $strips k [lsearch -all $strips *] {
            if {$k % 2 == 0} {
                dot $strip [expr {$pmos_top - 2.3}] [expr {$pmos_top - 0.7}]
            } else {
                dot $strip [expr {$pmos_top - 8.5}] [expr {$pmos_top - 7.1}]
                lappend odd $strip
            }
        }
        rect m3 [expr {[lindex $odd 0] - 0.15}] [expr {$pmos_top - 8.6}] [expr {[lindex $odd end] + 0.15}] [expr {$pmos_top - 7.0}]
        set track [dict get $tracks $net]
        set drop [lindex $odd 0]
        vwire m3 $drop [expr {$track - 0.3}] [expr {$pmos_top - 7.0}]
        rect via3 [expr {$drop - 0.15}] [expr {$track - 0.3}] [expr {$drop + 0.15}] [expr {$track + 0.3}]
        lappend drains $net $drop
        if {$count % 4 == 0 || $kind in {mp1 mp2 mpd}} {
            lappend vdd_x $center
        }
    }
    set x [expr {$x + 2.0 * $half}]
}
set row_left $bias_left
set row_right $x

# Strap the sources to VDD and tap the well
rect m3 $row_left [expr {$pmos_top - 2.4}] $row_right [expr {$pmos_top - 0.6}]
set tap_y [expr {$pmos_top + 2.0}]
set tap_right [expr {$row_right + 24.0 + [finger_pitch $mpw_l]}]
rect nsd [expr {$row_left - 0.5}] [expr {$tap_y - 0.4}] $tap_right [expr {$tap_y + 0.4}]
rect nsc [expr {$row_left - 0.3}] [expr {$tap_y - 0.1}] [expr {$tap_right - 0.2}] [expr {$tap_y + 0.1}]
rect m1 [expr {$row_left - 0.5}] [expr {$tap_y - 0.4}] $tap_right [expr {$tap_y + 0.4}]
foreach center $vdd_x {
    stack [expr {$center - 0.4}] [expr {$pmos_top - 2.4}] [expr {$center + 0.4}] [expr {$pmos_top - 0.6}] 3 4
    vwire m4 $center [expr {$pmos_top - 2.4}] [expr {$bus_y - 1.5}] 0.4
    stack [expr {$center - 0.4}] [expr {$tap_y - 0.4}] [expr {$center + 0.4}] [expr {$tap_y + 0.4}] 1 4
}

# Join the gates on Metal1 and take them to the pgate track
set first [lindex $row_strips 0]
set last [lindex $row_strips end]
rect m1 $first [expr {$pmos_top + 0.14}] $last [expr {$pmos_top + 0.3}]
set gate_x [expr {$first + $pitch / 2.0}]
gate_tap $gate_x $pmos_top 4
vwire m4 $gate_x [expr {[dict get $tracks pgate] - 0.3}] [expr {$pmos_top + 0.8}] 0.2

# Place MPW, the weak start-up pull-up, right of the row in the same well
set ms_x [expr {$row_right + 10.0}]
set mns_x [expr {$ms_x + 6.0}]
set mpw_pitch [finger_pitch $mpw_l]
set mpw_x [expr {$ms_x + 3.0 + $mpw_pitch / 2.0}]
lassign [unit mpw sg13_lv_pmos $mpw_x $pmos_top $mpw_w $mpw_l 1] mpw_drain mpw_source
set mpw_y [expr {$pmos_top - $mpw_w / 2.0}]
foreach strip [list $mpw_drain $mpw_source] hi {3 4} {
    rect m2 [expr {$strip - 0.3}] [expr {$mpw_y - 0.3}] [expr {$strip + 0.3}] [expr {$mpw_y + 0.3}]
    stack [expr {$strip - 0.3}] [expr {$mpw_y - 0.3}] [expr {$strip + 0.3}] [expr {$mpw_y + 0.3}] 2 $hi
}
vwire m4 $mpw_source $mpw_y [expr {$bus_y - 1.5}] 0.3
stack [expr {$mpw_source - 0.4}] [expr {$tap_y - 0.4}] [expr {$mpw_source + 0.4}] [expr {$tap_y + 0.4}] 1 4
rect nwell [expr {$row_left - 1.5}] [expr {$pmos_top - 10.8}] [expr {$tap_right + 1.0}] [expr {$tap_y + 1.0}]

# Set the columns right of the bias for IDET, Rg1 with VB1, and VB2
set bias_right [expr {$mpw_source + 3.0}]
set idet_x [expr {$bias_right + 3.1}]
set rg1_x [tcl::mathfunc::max [expr {$idet_x + 4.0}] [expr {$cg1_right + 2.8}]]
set vb2_column [expr {$vb2_x >= $rg1_x + 3.4 ? $vb2_x : $rg1_x + 3.5}]

# Draw the tracks
set ends [dict create pgate [expr {$ms_x + 0.99}] ngate [expr {$mns_x + 0.3}] \
    VB1 [expr {$rg1_x + 0.3}] VB2 [expr {$vb2_column + 0.3}] IDET $idet_x]
dict for {net y} $tracks {
    set xs [list [expr {$gate_x - 0.2}]]
    foreach {name drop} $drains {
        if {$name eq $net} {lappend xs [expr {$drop - 0.15}]}
    }
    rect m4 [tcl::mathfunc::min {*}$xs] [expr {$y - 0.3}] [dict get $ends $net] [expr {$y + 0.3}]
}

# Ring the NMOS section
set nmos_top [expr {$link_y - 6.0}]
set ring_box [ring [expr {$bias_left - 2.0}] [expr {$nmos_top - 28.0}] $bias_right [expr {$nmos_top + 4.5}]]
lassign $ring_box - ring_bottom - ring_top
set ring_inner [expr {$ring_bottom + 0.6}]
foreach x [list 20.0 60.0 100.0] {
    rect m1 $x 2.0 [expr {$x + 1.0}] $ring_inner
}

# Place MN1 between the halves of MN2, dummies at the ends and RB on the left
set npitch [finger_pitch $mn_l]
set fw [finger_width $mn2_w $mn2_nf]
set rb_x [expr {$bias_left + 1.5}]
set x [expr {$rb_x + 2.0}]
set count 0
set mn2_odd {}
set mn2_even {}
set nrow_strips {}
foreach kind {d mn2 mn1 mn2 d} {
    set nf [expr {$kind eq "mn2" ? $mn2_nf / 2 : 1}]
    set w [expr {$kind eq "mn1" ? $mn1_w : $fw}]
    set half [expr {$nf * $npitch / 2.0 + 0.4}]
    set center [expr {$x + $half}]
    incr count
    if {$kind eq "d"} {
        ring_dummy nd$count $center $nmos_top $fw $mn_l
    } else {
        set strips [unit n${kind}_$count sg13_lv_nmos $center $nmos_top $w $mn_l $nf]
        if {$kind eq "mn1"} {
            lassign $strips mn1_source mn1_drain
            diode $mn1_drain $nmos_top
            to_ring $mn1_source [expr {$nmos_top - $w + 0.1}]
            set mn1_x $center
        } else {
            foreach strip $strips k [lsearch -all $strips *] {
                if {$k % 2} {lappend mn2_odd $strip} else {lappend mn2_even $strip}
            }
        }
        lappend nrow_strips {*}$strips
    }
    set x [expr {$x + 2.0 * $half}]
}
rect m1 [lindex $nrow_strips 0] [expr {$nmos_top + 0.14}] [lindex $nrow_strips end] [expr {$nmos_top + 0.3}]
rect m3 [expr {[lindex $mn2_odd 0] - 0.15}] [expr {$nmos_top - 1.6}] [expr {[lindex $mn2_odd end] + 0.15}] [expr {$nmos_top - 0.6}]
foreach strip $mn2_odd {dot $strip [expr {$nmos_top - 1.5}] [expr {$nmos_top - 0.7}]}
rect m3 [expr {$rb_x - 0.3}] [expr {$nmos_top - 3.4}] [expr {[lindex $mn2_even end] + 0.15}] [expr {$nmos_top - 2.4}]
foreach strip $mn2_even {dot $strip [expr {$nmos_top - 3.3}] [expr {$nmos_top - 2.5}]}
uplink [lindex $mn2_odd 0] [expr {$nmos_top - 1.6}] [dict get $tracks pgate]
set y [gate_tap $mn1_x $nmos_top 3]
uplink $mn1_x $y [dict get $tracks ngate]

set reach [expr {$rb_l / 2.0 + 0.28}]
set rb_y [expr {$nmos_top - 2.9 - $reach}]
resistor rb rppd $rb_x $rb_y $rb_w $rb_l
stack [expr {$rb_x - 0.3}] [expr {$nmos_top - 3.4}] [expr {$rb_x + 0.3}] [expr {$nmos_top - 2.4}] 2 3
to_ring $rb_x [expr {$rb_y - $reach + 0.18}]

# Place the replicas MR1 and MR2 between dummies, RR1 left and RR2 right
set x [expr {$x + 4.0}]
set rpitch [finger_pitch $mr_l]
set count 0
foreach kind {d mr1 mr2 d} {
    set half [expr {$rpitch / 2.0 + 0.4}]
    set center [expr {$x + $half}]
    incr count
    if {$kind eq "d"} {
        ring_dummy rd$count $center $nmos_top $mr_w $mr_l
        if {$count == 1} {set replica_left $center} else {set replica_right $center}
    } else {
        lassign [unit $kind sg13_lv_nmos $center $nmos_top $mr_w $mr_l 1] source drain
        diode $drain $nmos_top
        set ybot [expr {$nmos_top - $mr_w}]
        rect m1 [expr {$center - 0.2}] [expr {$ybot - 0.8}] [expr {$center + 0.2}] [expr {$ybot - 0.14}]
        set y [gate_tap $center $nmos_top 3]
        uplink $center $y [dict get $tracks [string map {mr1 VB1 mr2 VB2} $kind]]
        dict set replica $kind $source
    }
    set x [expr {$x + 2.0 * $half}]
}
foreach kind {mr1 mr2} name {rr1 rr2} type {rppd rsil} w [list $rr1_w $rr2_w] l [list $rr1_l $rr2_l] \
        side {-1 1} level {4.4 2.6} {
    set source [dict get $replica $kind]
    set rx [expr {$side < 0 ? $replica_left - 1.2 - $w / 2.0 : $replica_right + 1.2 + $w / 2.0}]
    set reach [expr {$l / 2.0 + ($type eq "rsil" ? 0.2 : 0.28)}]
    set ry [expr {$nmos_top - $mr_w - 3.0 - $reach}]
    resistor $name $type $rx $ry $w $l
    set y1 [expr {$nmos_top - $level - 0.4}]
    set y2 [expr {$nmos_top - $level + 0.4}]
    dot $source $y1 $y2
    rect m3 [tcl::mathfunc::min $source $rx] $y1 [tcl::mathfunc::max $source $rx] $y2
    vwire m3 $rx [expr {$ry + $reach - 0.18}] $y2
    stack [expr {$rx - 0.3}] [expr {$ry + $reach - 0.18}] [expr {$rx + 0.3}] [expr {$ry + $reach + 0.4}] 2 3
    to_ring $rx [expr {$ry - $reach + 0.18}]
}

# Place MS and MNS under MPW and join them on the start net
set ms_strips [unit ms sg13_lv_nmos $ms_x $nmos_top $ms_w $mn_l 1]
set mns_strips [unit mns sg13_lv_nmos $mns_x $nmos_top $mns_w $mn_l 1]
set start_y [expr {$nmos_top + 1.3}]
rect m1 [expr {$ms_x - 0.2}] [expr {$nmos_top + 0.14}] [expr {$ms_x + 0.2}] [expr {$nmos_top + 0.8}]
stack [expr {$ms_x - 0.2}] [expr {$nmos_top + 0.35}] [expr {$ms_x + 0.2}] [expr {$nmos_top + 0.8}] 1 2
rect m2 [expr {$ms_x - 0.2}] [expr {$nmos_top + 0.35}] [expr {$ms_x + 0.2}] [expr {$start_y + 0.15}]
set mns_start [lindex $mns_strips 1]
rect m2 [expr {$ms_x - 0.2}] [expr {$start_y - 0.15}] [expr {$mns_start + 0.1}] [expr {$start_y + 0.15}]
vwire m2 $mns_start [expr {$nmos_top - 0.1}] [expr {$start_y + 0.15}] 0.1
rect via2 [expr {$mpw_drain - 0.15}] [expr {$start_y - 0.15}] [expr {$mpw_drain + 0.15}] [expr {$start_y + 0.15}]
vwire m3 $mpw_drain [expr {$start_y - 0.15}] $mpw_y
lassign $ms_strips ms_source ms_drain
foreach strip [list $ms_source $ms_drain] net {ngate pgate} {
    dot $strip [expr {$nmos_top - $ms_w + 0.1}] [expr {$nmos_top - 0.1}]
    uplink $strip [expr {$nmos_top - $ms_w + 0.1}] [dict get $tracks $net]
}
set y [gate_tap $mns_x $nmos_top 3]
uplink $mns_x $y [dict get $tracks ngate]
to_ring [lindex $mns_strips 0] [expr {$nmos_top - $mns_w + 0.1}]
set y [gate_tap $mpw_x $pmos_top 3 -1 $mpw_w]
vwire m3 $mpw_x [expr {$ring_top - 0.6}] $y
stack [expr {$mpw_x - 0.3}] [expr {$ring_top - 0.6}] [expr {$mpw_x + 0.3}] $ring_top 1 3

# Take VB1 down to Rg1, VB2 up to Rg2 and IDET to the edge
set reach [expr {$rg1_l / 2.0 + 0.2}]
set rg1_top [expr {$cg1_bottom + 4.5}]
set rg1_y [expr {$rg1_top - $reach}]
resistor rg1 rsil $rg1_x $rg1_y $rg1_w $rg1_l
stack [expr {$rg1_x - 0.9}] [expr {$rg1_top - 0.18}] [expr {$rg1_x + 0.9}] [expr {$rg1_top + 2.0}] 2 6
rect m6 [expr {[lindex $cg1_top 2] - 1.0}] [expr {$rg1_top - 0.18}] [expr {$rg1_x + 0.9}] [expr {$rg1_top + 2.0}]
set vb1_y [dict get $tracks VB1]
rect via3 [expr {$rg1_x - 0.15}] [expr {$vb1_y - 0.3}] [expr {$rg1_x + 0.15}] [expr {$vb1_y + 0.3}]
set rg1_bottom [expr {$rg1_y - $reach}]
vwire m3 $rg1_x [expr {$rg1_bottom - 0.3}] [expr {$vb1_y + 0.3}]
stack [expr {$rg1_x - 0.3}] [expr {$rg1_bottom - 0.3}] [expr {$rg1_x + 0.3}] [expr {$rg1_bottom + 0.18}] 2 3

set vb2_y [dict get $tracks VB2]
rect via3 [expr {$vb2_column - 0.15}] [expr {$vb2_y - 0.3}] [expr {$vb2_column + 0.15}] [expr {$vb2_y + 0.3}]
vwire m3 $vb2_column [expr {$vb2_y - 0.3}] [expr {$bus_y + 3.0}] 0.3
stack [expr {$vb2_column - 0.3}] [expr {$bus_y + 2.4}] [expr {$vb2_column + 0.3}] [expr {$bus_y + 3.0}] 3 4
vwire m4 $vb2_column [expr {$bus_y + 2.4}] [expr {$vb2_top - 0.9}] 0.3
rect m4 [tcl::mathfunc::min $vb2_x $vb2_column] [expr {$vb2_top - 1.2}] \
    [tcl::mathfunc::max $vb2_x $vb2_column] [expr {$vb2_top - 0.6}]

vwire m4 [expr {$idet_x - 0.3}] 0 [expr {[dict get $tracks IDET] + 0.3}] 0.3
pin IDET m4 [expr {$idet_x - 0.6}] 0 $idet_x 1.0

# Pin VSS on the edge ring
rect m3 0 100.0 2.6 104.0
pin VSS m3 0 100.0 1.0 104.0

# Label the bias nets that the benches probe
foreach net {pgate ngate VB1 VB2} text {xbias_pgate xbias_ngate VB1 VB2} k {0 1 2 3} {
    set y [dict get $tracks $net]
    set x [expr {$gate_x + 30.0 + 16.0 * $k}]
    box values [expr {$x}]um [expr {$y - 0.1}]um [expr {$x + 0.2}]um [expr {$y + 0.1}]um
    label $text c m4
}

write_layout aalsig_core $out_dir
quit -noprompt
