# Aalsig detector layout

source [file join [file dirname [info script]] common.tcl]

# Device sizes (um), as in detector
set unit_w 1.0;     set unit_l 4.0
set mpk_w 0.5;      set mpk_l 4.0
set md_w 6.0;       set md_l 0.5;   set md_nf 2
set mr_nf 8
set cd_side 18.0
set cr_side 36.0

# Transistors under the array, in two rows either side of a channel of tracks.
# A kind is {device fingers w l gate strip-nets}; a strip net of tap goes to
# the row's own tap (the well of a PMOS, VSS of an NMOS), and d is a dummy.
set pair_kinds [dict create \
    a   {MA 2 12.5 0.5 RECTIFIER {tap OUT1_DET tap}} \
    b   {MB 2 12.5 0.5 REPLICA {tap OUT1_REP tap}} \
    c   {MC 2 7.5 0.5 OUT1_DET {tap SUM tap}} \
    e   {ME 2 7.5 0.5 OUT1_REP {tap MIRROR tap}} \
    p   {M1 1 10.0 1.0 SUM {tap AMP_DIODE}} \
    pm  {M1 1 10.0 1.0 SUM {AMP_DIODE tap}} \
    n   {M2 1 10.0 1.0 MIRROR {tap AMP_OUT1}} \
    nm  {M2 1 10.0 1.0 MIRROR {AMP_OUT1 tap}} \
    l1  {ML1 2 10.0 2.0 MIRROR {MIRROR_SRC1 MIRROR MIRROR_SRC1}} \
    l2  {ML2 2 10.0 2.0 MIRROR {MIRROR_SRC2 SUM MIRROR_SRC2}} \
    m3  {M3 1 5.0 2.0 AMP_DIODE {tap AMP_DIODE}} \
    m3m {M3 1 5.0 2.0 AMP_DIODE {AMP_DIODE tap}} \
    m4  {M4 1 5.0 2.0 AMP_DIODE {tap AMP_OUT1}} \
    m4m {M4 1 5.0 2.0 AMP_DIODE {AMP_OUT1 tap}} \
    m6  {M6 4 4.0 0.5 AMP_OUT1 {tap AMP_OUT tap AMP_OUT tap}} \
    q1  {MQ1 4 5.0 1.0 BIAS_Q1 {tap BIAS_Q1 tap BIAS_Q1 tap}} \
    q2  {MQ2 4 5.0 1.0 BIAS_Q1 {BIAS_Q2 BIAS_QC BIAS_Q2 BIAS_QC BIAS_Q2}} \
    q3  {MQ3 2 5.0 1.0 BIAS_C {BIAS_QC BIAS_P BIAS_QC}} \
    q4  {MQ4 4 5.0 1.0 BIAS_C {BIAS_Q1 BIAS_C BIAS_Q1 BIAS_C BIAS_Q1}} \
    b0  {MB0 4 1.0 1.0 IDET {tap IDET tap IDET tap}} \
    b7  {MB7 1 1.0 1.0 IDET {tap BIAS_OUT}} \
    nc  {MNC 1 0.5 20.0 IDET {tap START}}]
set pair_fingers [dict create MA 16 MB 16 MC 16 ME 16 M1 2 M2 2 ML1 4 ML2 4 M3 2 M4 2 M6 4 \
    MQ1 4 MQ2 16 MQ3 4 MQ4 4 MB0 4 MB7 1 MNC 1]

# PMOS wells left to right, each with its tap net; dummies take the size of their neighbour
set pmos_wells {
    {TAIL1 {d a b b a a b b a a b b a a b b a d}}
    {TAIL2_DET {d c c}}
    {TAIL2_REP {e e e e}}
    {TAIL2_DET {c c c c}}
    {TAIL2_REP {e e e e}}
    {TAIL2_DET {c c d}}
    {AMP_TAIL {d p n nm pm d}}
}

# NMOS groups left to right: the bias beside the PMOS pairs, the rest under the channel
set upper_nmos {
    {d b7 b0 nc}
    {d q3 q4 q3 d}
    {d q2 q2 q1 q2 q2 d}
}
set nmos_groups {
    {m6}
    {d m3 m4 m4m m3m d}
    {d l1 l2 l2 l1 d}
}

# Channel levels from the top, left to right along each; nets on one level
# must not overlap
set channel_levels {
    {RECTIFIER BIAS_OUT BIAS_QC}
    {REPLICA BIAS_P}
    {OUT1_DET START}
    {OUT1_REP BIAS_C}
    {SUM BIAS_Q1}
    {MIRROR IDET}
    {AMP_DIODE}
    {AMP_OUT1}
    {AMP_OUT}
}

# Nets that an NMOS row takes away from the channel, to its resistors
set low_nets {MIRROR_SRC1 MIRROR_SRC2 BIAS_Q2}

# Resistors (um); the long rsil ones are bars in series, and RM1 and RM2 are
# each two bars in parallel
set rl_w 0.5;   set rl_l 1072.0;    set rl_bars 8
set rf_w 0.5;   set rf_l 1550.0;    set rf_bars 10
set rsh_w 0.5;  set rsh_l 150.0
set rm_w 1.0;   set rm_l 9.6
set rq_w 0.5;   set rq_l 31.0
set bar_pitch 0.9
set rz_w 1.0;   set rz_l 8.0
set riso_w 1.0; set riso_l 7.7
set rs2_w 1.0;  set rs2_l 13.0
set cf_side 25.0
set cc_side 15.0

# Current source array, top row first: the gate net and the units left to
# right. Each unit has two fingers of unit_w/unit_l (MPC one), d is a dummy.
set array_kinds [dict create \
    cr {MCR REPLICA 2} cd {MCD RECTIFIER 2} p0 {MP0 BIAS_P 2} pb {MPB BIAS_C 2} c {MPC START 1} \
    t1 {MT1 TAIL1 2} t5 {MT5 AMP_TAIL 2} tc {MTC TAIL2_DET 2} te {MTE TAIL2_REP 2} \
    m7 {M7 AMP_OUT 2} p7 {MP7 BIAS_OUT 2}]
set array_fingers [dict create MCR 8 MCD 2 MP0 4 MPB 4 MPC 1 MT1 40 MT5 20 MTC 80 MTE 80 M7 60 MP7 8]
set array_rows {
    {BIAS_P {d cr p0 pb cr cd cr pb p0 cr c d}}
    {BIAS_P {d t1 t5 t1 t1 t5 t1 t1 t5 t1 t1 t5 t1 t1 t5 t1 d}}
    {BIAS_P {d t1 t5 t1 t1 t5 t1 t1 t5 t1 t1 t5 t1 t1 t5 t1 d}}
    {BIAS_P {d tc te te tc tc te te tc tc te te tc tc te te tc d}}
    {BIAS_P {d te tc tc te te tc tc te te tc tc te te tc tc te d}}
    {BIAS_P {d tc te te tc tc te te tc tc te te tc tc te te tc d}}
    {BIAS_P {d te tc tc te te tc tc te te tc tc te te tc tc te d}}
    {BIAS_P {d tc te te tc tc te te tc tc te te tc tc te te tc d}}
    {BIAS_OUT {d m7 m7 m7 m7 p7 m7 m7 m7 m7 m7 m7 m7 p7 m7 m7 m7 m7 d}}
    {BIAS_OUT {d m7 m7 m7 m7 p7 m7 m7 m7 m7 m7 m7 m7 p7 m7 m7 m7 m7 d}}
}

# Side on which each drain net leaves the array
set array_exits [dict create REPLICA left RECTIFIER left BIAS_P left BIAS_C right START right \
    TAIL1 left AMP_TAIL left TAIL2_DET left TAIL2_REP left AMP_OUT right BIAS_OUT left]

# Floorplan (um); the block is drawn from the top down and moved onto the origin at the end
set array_left 80.0
set array_top 160.0

# Output
set out_dir [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out_dir

# Row of units side by side from x, diffusion centred on y. kinds maps a
# kind to {name net fingers}; d places a tied dummy. Returns one
# {kind strips} per unit and the right edge.
proc unit_row {prefix type x y w l kinds units} {
    set pitch [finger_pitch $l]
    set placed {}
    set count 0
    foreach kind $units {
        incr count
        set nf [expr {$kind eq "d" ? 1 : [lindex [dict get $kinds $kind] 2]}]
        set half [expr {$nf * $pitch / 2.0 + 0.46}]
        set center [expr {$x + $half}]
        if {$kind eq "d"} {
            set plate [dummy_unit ${prefix}_d$count $type $center [expr {$y + $w / 2.0}] $w $l]
            lappend placed [list d $center $plate]
        } else {
            set strips [unit ${prefix}_${kind}_$count $type $center [expr {$y + $w / 2.0}] $w $l $nf]
            lappend placed [list $kind $strips]
        }
        set x [expr {$x + 2.0 * $half}]
    }
    return [list $placed $x]
}

# M2 from a strip to a Metal3 track, with its via
proc drop {x y1 track} {
    vwire m2 $x [tcl::mathfunc::min $y1 [expr {$track - 0.2}]] [tcl::mathfunc::max $y1 [expr {$track + 0.2}]] 0.1
    dot $x [expr {$track - 0.2}] [expr {$track + 0.2}]
}

# Horizontal Metal3 track
proc track {x1 x2 y} {
    rect m3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# Start the layout
cellname rename (UNNAMED) detector
load detector
box values 0 0 0 0

puts "detector: current source array"

# Check that the array holds every finger of the schematic
set fingers [dict create]
foreach row $array_rows {
    foreach kind [lindex $row 1] {
        if {$kind ne "d"} {
            lassign [dict get $array_kinds $kind] name - nf
            dict incr fingers $name $nf
        }
    }
}
dict for {name nf} $array_fingers {
    if {![dict exists $fingers $name] || [dict get $fingers $name] != $nf} {
        error "array_rows hold [expr {[dict exists $fingers $name] ? [dict get $fingers $name] : 0}] fingers of $name, not $nf"
    }
}

# Width of the widest row
set pitch [finger_pitch $unit_l]
set array_right $array_left
foreach row $array_rows {
    set x $array_left
    foreach kind [lindex $row 1] {
        set nf [expr {$kind eq "d" ? 1 : [lindex [dict get $array_kinds $kind] 2]}]
        set x [expr {$x + $nf * $pitch + 0.92}]
    }
    set array_right [tcl::mathfunc::max $array_right $x]
}

# Draw the rows downwards; each has its well tap and VDD strap above and its drain tracks below
set y [expr {$array_top - 2.5}]
set gate_columns [dict create BIAS_P [expr {$array_left + 5.3 + 0.46 + $pitch / 2.0}] \
    BIAS_OUT [expr {$array_left + 5.3 + 0.46 + 1.5 * $pitch}]]
set exits {}
set straps {}
set count 0
foreach row $array_rows {
    lassign $row gate units
    incr count
    lassign [unit_row a$count sg13_lv_pmos $array_left $y $unit_w $unit_l $array_kinds $units] placed right

    # drain nets of the row, one track each
    set nets {}
    foreach entry $placed {
        set kind [lindex $entry 0]
        if {$kind ne "d"} {
            set net [lindex [dict get $array_kinds $kind] 1]
            if {$net ni $nets} {lappend nets $net}
        }
    }
    lappend straps $y
    set row_tracks [dict create]
    foreach net $nets k [lsearch -all $nets *] {
        dict set row_tracks $net [expr {$y - 1.6 - 0.9 * $k}]
    }

    # tap, VDD strap, sources up, drains down
    set tap_left [expr {$array_left + 0.3}]
    rect nsd $tap_left [expr {$y + 1.2}] [expr {$right - 0.3}] [expr {$y + 2.0}]
    rect nsc [expr {$tap_left + 0.2}] [expr {$y + 1.5}] [expr {$right - 0.5}] [expr {$y + 1.7}]
    rect m1 $tap_left [expr {$y + 1.2}] [expr {$right - 0.3}] [expr {$y + 2.0}]
    rect m3 $array_left [expr {$y + 1.05}] [expr {$array_right + 1.5}] [expr {$y + 2.2}]
    set first {}
    set last {}
    set ends [dict create]
    foreach entry $placed {
        lassign $entry kind strips plate
        if {$kind eq "d"} {
            rect m1 [lindex $plate 0] [lindex $plate 3] [lindex $plate 2] [expr {$y + 1.4}]
            continue
        }
        set net [lindex [dict get $array_kinds $kind] 1]
        if {$first eq ""} {set first [lindex $strips 0]}
        set last [lindex $strips end]
        foreach strip $strips k [lsearch -all $strips *] {
            if {$k % 2 == 0} {
                vwire m2 $strip $y [expr {$y + 2.2}] 0.1
                dot $strip [expr {$y + 1.1}] [expr {$y + 2.1}]
            } else {
                set track [dict get $row_tracks $net]
                drop $strip $y $track
                dict lappend ends $net $strip
                if {[llength $strips] > 2} {
                    stack [expr {$strip - 0.25}] [expr {$y + 1.3}] [expr {$strip + 0.25}] [expr {$y + 1.9}] 1 3
                }
            }
        }
    }

    # gate bar along the row, tapped to its column
    rect m1 $first [expr {$y + $unit_w / 2.0 + 0.14}] $last [expr {$y + $unit_w / 2.0 + 0.3}]
    set column [dict get $gate_columns $gate]
    stack [expr {$column - 0.25}] [expr {$y + 0.45}] [expr {$column + 0.25}] [expr {$y + 0.8}] 1 4

    # MPK after the first row, its gate from START below
    if {$count == 1} {
        set center [expr {$right + $pitch / 2.0 + 0.46}]
        lassign [unit mpk sg13_lv_pmos $center [expr {$y + $mpk_w / 2.0}] $mpk_w $mpk_l 1] source drain
        vwire m2 $source $y [expr {$y + 2.2}] 0.1
        dot $source [expr {$y + 1.1}] [expr {$y + 2.1}]
        drop $drain $y [dict get $row_tracks BIAS_C]
        dict lappend ends BIAS_C $drain
        set ybar [expr {$y - $mpk_w / 2.0}]
        rect m1 [expr {$center - 0.13}] [expr {$ybar - 0.14}] [expr {$center + 0.13}] [expr {$ybar - 0.9}]
        rect via1 [expr {$center - 0.1}] [expr {$ybar - 0.85}] [expr {$center + 0.1}] [expr {$ybar - 0.45}]
        drop $center [expr {$ybar - 0.65}] [dict get $row_tracks START]
        dict lappend ends START $center
    }

    # tracks out to the side of each net
    dict for {net xs} $ends {
        set track [dict get $row_tracks $net]
        if {[dict get $array_exits $net] eq "left"} {
            track $array_left [expr {[tcl::mathfunc::max {*}$xs] + 0.1}] $track
        } else {
            track [expr {[tcl::mathfunc::min {*}$xs] - 0.1}] $array_right $track
        }
        lappend exits $net $track
    }
    set y [expr {$y - 4.35 - 0.9 * ([llength $nets] - 1) - 2.2 - 0.3}]
}
set array_bottom [expr {$y + 2.2 + 0.3}]

# One well over the array
rect nwell [expr {$array_left - 0.2}] $array_bottom [expr {$array_right + 0.2}] $array_top

# Gate columns through the array
dict for {net x} $gate_columns {
    vwire m4 $x [expr {$array_bottom - 3.0}] [expr {$array_top - 2.0}] 0.25
}

# VDD straps joined at the right end
set vdd_column [expr {$array_right + 1.0}]
vwire m4 $vdd_column $array_bottom $array_top 0.5
foreach y $straps {
    stack [expr {$vdd_column - 0.5}] [expr {$y + 1.05}] [expr {$vdd_column + 0.5}] [expr {$y + 2.2}] 3 4
}

# Drain columns beside the array
set columns [dict create]
set sides [dict create left 0 right 0]
foreach {net y} $exits {
    if {[dict exists $gate_columns $net]} continue
    if {![dict exists $columns $net]} {
        set side [dict get $array_exits $net]
        set k [dict get $sides $side]
        dict incr sides $side
        set x [expr {$side eq "left" ? $array_left - 2.5 - 1.2 * $k : $array_right + 2.5 + 1.2 * $k}]
        dict set columns $net [list $x $y $y]
    }
    lassign [dict get $columns $net] x low high
    dict set columns $net [list $x [tcl::mathfunc::min $low $y] [tcl::mathfunc::max $high $y]]
}
dict for {net column} $columns {
    lassign $column x low high
    vwire m4 $x [expr {$low - 0.3}] [expr {$high + 0.3}] 0.3
}
foreach {net y} $exits {
    if {[dict exists $gate_columns $net]} {
        set x [dict get $gate_columns $net]
        stack [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] 3 4
        continue
    }
    set x [lindex [dict get $columns $net] 0]
    if {$x < $array_left} {
        track [expr {$x - 0.3}] $array_left $y
    } else {
        track $array_right [expr {$x + 0.3}] $y
    }
    stack [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}] 3 4
}

puts "detector: rectifier"

# Rectifier row: MR halves either side of MD, each in its own well with a tap
# column, dummies at the ends. Drains and MR's gates go to the VSS tap strip
# below, sources to the REPLICA and RECTIFIER tracks under it, and MD's gate up
# to RFOUT.
set rpitch [finger_pitch $md_l]
set rect_top [expr {$array_top - 4.0}]
set rect_bottom [expr {$rect_top - $md_w}]
set rect_y [expr {$rect_top - $md_w / 2.0}]
set r_nf [expr {$mr_nf / 2}]
set r_half [expr {$r_nf * $rpitch / 2.0 + 0.46}]
set dummy_half [expr {$rpitch / 2.0 + 0.46}]
set rect_taps_y [list [expr {$rect_bottom + 0.3}] [expr {$rect_top - 0.3}]]
set rectifier_y [expr {$rect_bottom - 2.4}]
set replica_y [expr {$rect_bottom - 3.3}]
set vss_y [expr {$rect_bottom - 1.3}]

# Well tap column; returns its centre
proc tap_column {x y1 y2} {
    rect nsd [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] $y2
    rect nsc [expr {$x - 0.1}] [expr {$y1 + 0.2}] [expr {$x + 0.1}] [expr {$y2 - 0.2}]
    rect m1 [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] $y2
    return $x
}

set x 4.0
set wells {}
foreach side {left right} {
    if {$side eq "left"} {
        set tap_x [expr {$x + 0.4 + 0.4}]
        set dummy_x [expr {$tap_x + 0.4 + 0.4 + $rpitch / 2.0 + 0.15}]
        set r_x [expr {$dummy_x + $dummy_half + $r_half}]
        set well [list $x [expr {$r_x + $r_half}]]
        set next [expr {$r_x + $r_half + 1.8}]
    } else {
        set r_x [expr {$x + $r_half}]
        set dummy_x [expr {$r_x + $r_half + $dummy_half}]
        set tap_x [expr {$dummy_x + $rpitch / 2.0 + 0.15 + 0.4 + 0.4}]
        set well [list $x [expr {$tap_x + 0.8}]]
        set next [expr {$tap_x + 0.8}]
    }
    tap_column $tap_x [lindex $rect_taps_y 0] [lindex $rect_taps_y 1]
    set plate [dummy_unit mr_dummy_$side sg13_lv_pmos $dummy_x $rect_top $md_w $md_l]
    rect m1 [tcl::mathfunc::min $tap_x $dummy_x] [expr {$rect_y - 0.5}] [tcl::mathfunc::max $tap_x $dummy_x] [expr {$rect_y + 0.5}]
    stack [expr {$tap_x - 0.3}] [expr {$rect_bottom + 0.3}] [expr {$tap_x + 0.3}] [expr {$rect_bottom + 0.9}] 1 2
    drop $tap_x [expr {$rect_bottom + 0.6}] $replica_y
    set strips [unit mr_$side sg13_lv_pmos $r_x $rect_top $md_w $md_l $r_nf]
    foreach strip $strips k [lsearch -all $strips *] {
        if {$k % 2} {
            rect m1 [expr {$strip - 0.13}] [expr {$rect_bottom - 0.3}] [expr {$strip + 0.13}] [expr {$rect_bottom + 0.2}]
            vwire m2 $strip [expr {$vss_y - 0.3}] $rect_y 0.1
            stack [expr {$strip - 0.2}] [expr {$vss_y - 0.3}] [expr {$strip + 0.2}] [expr {$vss_y + 0.3}] 1 2
        } else {
            drop $strip $rect_y $replica_y
        }
    }
    rect nwell [lindex $well 0] [expr {$rect_bottom - 0.4}] [lindex $well 1] [expr {$rect_top + 0.4}]
    lappend wells $well
    if {$side eq "left"} {
        set d_left $next
        set d_x [expr {$next + 0.31 + 0.15 + $md_nf * $rpitch / 2.0}]
        set d_tap [expr {$d_x + $md_nf * $rpitch / 2.0 + 0.15 + 0.4 + 0.4}]
        set x [expr {$d_tap + 0.4 + 0.31 + 1.8}]
    }
}
set rect_right [lindex $wells end 1]

# MD in its own well, tap bridged to its right source
set strips [unit md sg13_lv_pmos $d_x $rect_top $md_w $md_l $md_nf]
tap_column $d_tap [lindex $rect_taps_y 0] [lindex $rect_taps_y 1]
rect m1 [lindex $strips end] [expr {$rect_y - 0.5}] $d_tap [expr {$rect_y + 0.5}]
rect nwell $d_left [expr {$rect_bottom - 0.4}] [expr {$d_tap + 0.4 + 0.31}] [expr {$rect_top + 0.4}]
foreach strip $strips k [lsearch -all $strips *] {
    if {$k % 2} {
        vwire m2 $strip [expr {$vss_y - 0.3}] $rect_y 0.1
        stack [expr {$strip - 0.2}] [expr {$vss_y - 0.3}] [expr {$strip + 0.2}] [expr {$vss_y + 0.3}] 1 2
    } else {
        drop $strip $rect_y $rectifier_y
    }
}

# MD's gate up to RFOUT on TopMetal1, which runs to the left edge
set rfout_y [expr {$rect_top + 1.8}]
rect m1 [expr {$d_x - 0.2}] [expr {$rect_top + 0.14}] [expr {$d_x + 0.2}] [expr {$rect_top + 1.0}]
stack [expr {$d_x - 0.25}] [expr {$rect_top + 0.5}] [expr {$d_x + 0.25}] [expr {$rect_top + 1.0}] 1 5
stack [expr {$d_x - 0.9}] [expr {$rfout_y - 0.9}] [expr {$d_x + 0.9}] [expr {$rfout_y + 0.9}] 5 6
rect m5 [expr {$d_x - 0.25}] [expr {$rect_top + 0.5}] [expr {$d_x + 0.25}] [expr {$rfout_y}]
rect m6 0 [expr {$rfout_y - 1.0}] [expr {$d_x + 1.0}] [expr {$rfout_y + 1.0}]
pin RFOUT m6 0 [expr {$rfout_y - 1.0}] 1.0 [expr {$rfout_y + 1.0}]

# VSS tap strip and the REPLICA and RECTIFIER tracks under the row
rect psd 2.0 [expr {$vss_y - 0.4}] $rect_right [expr {$vss_y + 0.4}]
rect psc 2.2 [expr {$vss_y - 0.1}] [expr {$rect_right - 0.2}] [expr {$vss_y + 0.1}]
rect m1 0.6 [expr {$vss_y - 0.4}] $rect_right [expr {$vss_y + 0.4}]
set replica_column [lindex [dict get $columns REPLICA] 0]
set rectifier_column [lindex [dict get $columns RECTIFIER] 0]
track 4.0 [expr {$replica_column + 0.3}] $replica_y
track 4.0 [expr {$rectifier_column + 0.3}] $rectifier_y
foreach net {REPLICA RECTIFIER} y [list $replica_y $rectifier_y] {
    lassign [dict get $columns $net] x - high
    stack [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}] 3 4
    vwire m4 $x [expr {$y - 0.3}] [expr {$high + 0.3}] 0.3
}

# CR under the row, its top plate up to the REPLICA track; CD right of it,
# its top plate across to the RECTIFIER column; bottom plates to the edge ring
set cr_x [expr {4.0 + 0.6 + $cr_side / 2.0}]
set cr_y [expr {$replica_y + 0.25 - 1.8 - 0.3 - 0.6 - $cr_side / 2.0}]
set cr_top [mim cr $cr_x $cr_y $cr_side]
lassign [plate $cr_x $cr_y $cr_side] cr_left - cr_right cr_plate_top
set tab_x [expr {$cr_x + 8.0}]
stack [expr {$tab_x - 0.9}] [expr {$replica_y + 0.25 - 1.8}] [expr {$tab_x + 0.9}] [expr {$replica_y + 0.25}] 3 6
rect m6 [expr {$tab_x - 0.9}] [expr {[lindex $cr_top 3] - 1.0}] [expr {$tab_x + 0.9}] [expr {$replica_y + 0.25}]

set cd_x [expr {$cr_right + 2.0 + 0.6 + $cd_side / 2.0}]
set cd_y [expr {$cr_plate_top - 0.6 - $cd_side / 2.0}]
set cd_top [mim cd $cd_x $cd_y $cd_side]
lassign [plate $cd_x $cd_y $cd_side] cd_left - - -
rect m6 [expr {[lindex $cd_top 2] - 1.0}] [expr {$cd_y - 0.9}] [expr {$rectifier_column + 0.9}] [expr {$cd_y + 0.9}]

# Keep the stack as narrow as the column on Metal4, between the neighbouring
# columns; a full-width stack there shorted RECTIFIER to REPLICA and TAIL1
stack [expr {$rectifier_column - 0.3}] [expr {$cd_y - 0.9}] [expr {$rectifier_column + 0.3}] [expr {$cd_y + 0.9}] 4 5
stack [expr {$rectifier_column - 0.9}] [expr {$cd_y - 0.9}] [expr {$rectifier_column + 0.9}] [expr {$cd_y + 0.9}] 5 6
vwire m4 $rectifier_column [expr {$cd_y - 0.9}] $rectifier_y 0.3
rect m5 $cr_right [expr {$cd_y - 4.0}] $cd_left [expr {$cd_y + 4.0}]
rect m5 0.6 [expr {$cr_y - 4.0}] $cr_left [expr {$cr_y + 4.0}]
stack 0.6 [expr {$cr_y - 4.0}] 2.6 [expr {$cr_y + 4.0}] 3 5

puts "detector: pairs"

# Check that the bands hold every finger of the schematic
set fingers [dict create]
foreach group [concat [lmap well $pmos_wells {lindex $well 1}] $upper_nmos $nmos_groups] {
    foreach kind $group {
        if {$kind ne "d"} {
            lassign [dict get $pair_kinds $kind] name nf
            dict incr fingers $name $nf
        }
    }
}
dict for {name nf} $pair_fingers {
    if {![dict exists $fingers $name] || [dict get $fingers $name] != $nf} {
        error "the bands hold [expr {[dict exists $fingers $name] ? [dict get $fingers $name] : 0}] fingers of $name, not $nf"
    }
}

# Place a group of units side by side from x, diffusion tops at ytop. A dummy
# takes the size of its neighbour. Returns one {kind centre strips w l} a unit
# and the right edge.
proc place_group {prefix type x ytop kinds units} {
    set placed {}
    set count 0
    foreach kind $units k [lsearch -all $units *] {
        incr count
        if {$kind eq "d"} {
            set other [lindex $units [expr {$k == 0 ? 1 : $k - 1}]]
            lassign [dict get $kinds $other] - - w l
            set nf 1
        } else {
            lassign [dict get $kinds $kind] - nf w l
        }
        set pitch [finger_pitch $l]
        set half [expr {$nf * $pitch / 2.0 + 0.46}]
        set center [expr {$x + $half}]
        if {$kind eq "d"} {
            set plate [dummy_unit ${prefix}_d$count $type $center $ytop $w $l]
            lappend placed [list d $center $plate $w $l]
        } else {
            set strips [unit ${prefix}_${kind}_$count $type $center $ytop $w $l $nf]
            lappend placed [list $kind $center $strips $w $l]
        }
        set x [expr {$x + 2.0 * $half}]
    }
    return [list $placed $x]
}

# Channel points: each net's connections, for its track
set channel [dict create]
proc reach {net x} {
    global channel
    dict lappend channel $net $x
}

# Metal4 from y down or up to a channel track, with its via
proc to_channel {net x y {half 0.3}} {
    global tracks
    set track [dict get $tracks $net]
    vwire m4 $x $y $track $half
    stack [expr {$x - $half}] [expr {$track - 0.25}] [expr {$x + $half}] [expr {$track + 0.25}] 3 4
    reach $net $x
}

# Gate stub from the bar on the channel side (side 1 above, -1 below) to M2; returns its end
proc gate_stub {x ytop w side} {
    if {$side > 0} {
        set y [expr {$ytop + 0.14}]
        set far [expr {$ytop + 0.9}]
    } else {
        set y [expr {$ytop - $w - 0.14}]
        set far [expr {$ytop - $w - 0.9}]
    }
    rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $far
    set near [expr {($y + $far) / 2.0 + 0.1 * $side}]
    rect via1 [expr {$x - 0.1}] [expr {$near - 0.2}] [expr {$x + 0.1}] [expr {$near + 0.2}]
    rect m2 [expr {$x - 0.1}] [expr {$near - 0.2}] [expr {$x + 0.1}] [expr {$near + 0.2}]
    return $near
}

# Rows and channel
set pmos_top [expr {$array_bottom - 6.0}]
set tail_tracks [dict create TAIL1 [expr {$pmos_top + 2.2}] AMP_TAIL [expr {$pmos_top + 3.1}] \
    TAIL2_DET [expr {$pmos_top + 4.0}] TAIL2_REP [expr {$pmos_top + 4.9}]]
set tallest [tcl::mathfunc::max {*}[lmap kind [dict keys $pair_kinds] {lindex [dict get $pair_kinds $kind] 2}]]
set channel_top [expr {$pmos_top - $tallest - 1.0}]
set tracks [dict create]
foreach level $channel_levels k [lsearch -all $channel_levels *] {
    foreach net $level {
        dict set tracks $net [expr {$channel_top - 0.35 - 0.9 * $k}]
    }
}
set channel_bottom [expr {$channel_top - 0.9 * [llength $channel_levels] + 0.2}]

# PMOS pairs: sources and dummies to the well tap above, which joins its tail
# track; drains and gates down to the channel
set x 4.0
set count 0
set tail_points [dict create]
foreach well $pmos_wells {
    lassign $well net units
    incr count
    lassign [place_group p$count sg13_lv_pmos $x $pmos_top $pair_kinds $units] placed right
    set bottom $pmos_top
    set tap_x ""
    foreach entry $placed {
        lassign $entry kind center strips w l
        set bottom [tcl::mathfunc::min $bottom [expr {$pmos_top - $w}]]
        if {$kind eq "d"} {
            rect m1 [lindex $strips 0] [lindex $strips 3] [lindex $strips 2] [expr {$pmos_top + 0.9}]
            continue
        }
        lassign [dict get $pair_kinds $kind] - - - - gate nets
        set pitch [finger_pitch $l]
        set middle [expr {$pmos_top - $w / 2.0}]
        foreach strip $strips strip_net $nets {
            if {$strip_net eq "tap"} {
                if {$tap_x eq ""} {set tap_x $strip}
                vwire m2 $strip $middle [expr {$pmos_top + 1.45}] 0.1
                stack [expr {$strip - 0.2}] [expr {$pmos_top + 0.75}] [expr {$strip + 0.2}] [expr {$pmos_top + 1.45}] 1 2
            } else {
                drop $strip $middle [dict get $tracks $strip_net]
                reach $strip_net $strip
            }
        }
        set gate_x [expr {[lindex $strips 0] + $pitch / 2.0}]
        set near [gate_stub $gate_x $pmos_top $w -1]
        drop $gate_x $near [dict get $tracks $gate]
        reach $gate $gate_x
    }

    # well, tap and the stack up to its tail track
    rect nsd [expr {$x + 0.4}] [expr {$pmos_top + 0.7}] [expr {$right - 0.4}] [expr {$pmos_top + 1.5}]
    rect nsc [expr {$x + 0.6}] [expr {$pmos_top + 1.0}] [expr {$right - 0.6}] [expr {$pmos_top + 1.2}]
    rect m1 [expr {$x + 0.4}] [expr {$pmos_top + 0.7}] [expr {$right - 0.4}] [expr {$pmos_top + 1.5}]
    rect nwell $x [expr {$bottom - 0.31}] $right [expr {$pmos_top + 1.9}]
    set y [dict get $tail_tracks $net]
    drop $tap_x [expr {$pmos_top + 1.1}] $y
    dict lappend tail_points $net $tap_x
    set x [expr {$right + 1.8}]
}
set pmos_right [expr {$x - 1.8}]

# Row of NMOS groups from x, diffusion tops at ytop, with the channel above
# (side 1) or below (side -1). Sources and dummies go to a VSS tap strip on
# the far side, the resistor nets to short tracks beyond it, the rest to the
# channel. Records each group's extent and returns the right edge and the
# height of the tap strip.
proc nmos_row {prefix groups x ytop side} {
    global pair_kinds tracks low_nets low_tracks group_extents
    set w_max 0.0
    foreach units $groups {
        foreach kind $units {
            if {$kind ne "d"} {
                set w_max [tcl::mathfunc::max $w_max [lindex [dict get $pair_kinds $kind] 2]]
            }
        }
    }
    set edge [expr {$side > 0 ? $ytop - $w_max : $ytop}]
    set vss_strip [expr {$edge - 1.3 * $side}]
    set count 0
    foreach units $groups {
        incr count
        lassign [place_group $prefix$count sg13_lv_nmos $x $ytop $pair_kinds $units] placed right
        set low [dict create]
        foreach net $low_nets {
            foreach entry $placed {
                lassign $entry kind
                if {$kind ne "d" && $net in [lindex [dict get $pair_kinds $kind] 5] && ![dict exists $low $net]} {
                    dict set low $net [expr {$edge - (2.4 + 0.9 * [dict size $low]) * $side}]
                }
            }
        }
        foreach entry $placed {
            lassign $entry kind center strips w l
            if {$kind eq "d"} {
                lassign $strips x1 y1 x2 y2
                rect m1 $x1 [expr {$side > 0 ? $vss_strip - 0.4 : $y1}] $x2 [expr {$side > 0 ? $y2 : $vss_strip + 0.4}]
                continue
            }
            lassign [dict get $pair_kinds $kind] - - - - gate nets
            set pitch [finger_pitch $l]
            set middle [expr {$ytop - $w / 2.0}]
            foreach strip $strips strip_net $nets {
                if {$strip_net eq "tap"} {
                    vwire m2 $strip $vss_strip $middle 0.1
                    stack [expr {$strip - 0.2}] [expr {$vss_strip - 0.3}] [expr {$strip + 0.2}] [expr {$vss_strip + 0.3}] 1 2
                } elseif {[dict exists $low $strip_net]} {
                    drop $strip $middle [dict get $low $strip_net]
                } else {
                    drop $strip $middle [dict get $tracks $strip_net]
                    reach $strip_net $strip
                }
            }
            set gate_x [expr {[lindex $strips 0] + $pitch / 2.0}]
            set near [gate_stub $gate_x $ytop $w $side]
            drop $gate_x $near [dict get $tracks $gate]
            reach $gate $gate_x
        }
        dict for {net y} $low {
            dict set low_tracks $net [list $y $x $right]
            track [expr {$x + 0.3}] [expr {$right - 0.3}] $y
        }
        dict set group_extents [lindex $units 1] [list $x $right $vss_strip]
        set x [expr {$right + 1.5}]
    }
    return [list [expr {$x - 1.5}] $vss_strip]
}

# Tap strip along a row of NMOS
proc tap_strip {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
    rect psc [expr {$x1 + 0.2}] [expr {$y - 0.1}] [expr {$x2 - 0.2}] [expr {$y + 0.1}]
    rect m1 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
}

# NMOS bias groups right of the PMOS pairs, the channel below them; their tap
# strip runs out to the edge ring on the right
set low_tracks [dict create]
set group_extents [dict create]
set upper_left [expr {$pmos_right + 2.0}]
lassign [nmos_row nu $upper_nmos $upper_left $pmos_top -1] upper_right upper_vss
tap_strip [expr {$upper_left + 0.2}] [expr {$upper_right - 0.2}] $upper_vss
rect m1 [expr {$upper_right - 0.2}] [expr {$upper_vss - 0.4}] [expr {[lindex [dict get $columns AMP_OUT] 0] + 1.3}] [expr {$upper_vss + 0.4}]

# NMOS band under the channel, its tap strip out to the edge ring on the left
set nmos_top [expr {$channel_bottom - 1.0}]
lassign [nmos_row nl $nmos_groups 4.0 $nmos_top 1] nmos_right vss_strip
tap_strip 2.0 [expr {$nmos_right - 0.2}] $vss_strip
rect m1 0.6 [expr {$vss_strip - 0.4}] 2.0 [expr {$vss_strip + 0.4}]
set nmos_bottom [tcl::mathfunc::min {*}[lmap {net low} $low_tracks {lindex $low 0}]]

# Join the array to the bands: gate columns and the right-hand drain columns
# down to the channel, the tails on the left down to their tracks over the wells
dict for {net x} $gate_columns {
    to_channel $net $x [expr {$array_bottom - 3.0}] 0.25
}
dict for {net column} $columns {
    lassign $column x low
    if {[dict exists $tracks $net]} {
        set track [dict get $tracks $net]
        reach $net $x
    } elseif {[dict exists $tail_tracks $net]} {
        set track [dict get $tail_tracks $net]
        dict lappend tail_points $net $x
    } else {
        continue
    }
    vwire m4 $x $track $low 0.3
    stack [expr {$x - 0.3}] [expr {$track - 0.25}] [expr {$x + 0.3}] [expr {$track + 0.25}] 3 4
}

puts "detector: compensation"

# CF and CC above the PMOS pairs, left of the array, bottom plates joined on
# AMP_OUT; RZ, RISO and RS2 to their right. Columns on Metal4 take each net
# down to the channel, and VDET on to the lower edge.
set plate_bottom [expr {$pmos_top + 6.5}]
set cf_x [expr {4.0 + 0.6 + $cf_side / 2.0}]
set cf_y [expr {$plate_bottom + 0.6 + $cf_side / 2.0}]
set cf_top [mim cf $cf_x $cf_y $cf_side]
lassign [plate $cf_x $cf_y $cf_side] - - cf_right -
set cc_x [expr {$cf_right + 8.0 + 0.6 + $cc_side / 2.0}]
set cc_y [expr {$plate_bottom + 0.6 + $cc_side / 2.0}]
set cc_top [mim cc $cc_x $cc_y $cc_side]
lassign [plate $cc_x $cc_y $cc_side] cc_left - cc_right cc_plate_top

# bottom plates to AMP_OUT
rect m5 $cf_right [expr {$cc_plate_top - 4.0}] $cc_left $cc_plate_top
set x [expr {$cf_right + 1.3}]
stack [expr {$x - 0.3}] [expr {$cc_plate_top - 4.0}] [expr {$x + 0.3}] [expr {$cc_plate_top - 3.0}] 4 5
to_channel AMP_OUT $x [expr {$cc_plate_top - 3.0}]

# CF's top plate to SUM
set x [expr {$cc_left - 2.0}]
set y [expr {$plate_bottom + 2.0}]
rect m6 [expr {[lindex $cf_top 2] - 1.0}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
stack [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}] 5 6
stack [expr {$x - 0.3}] [expr {$y - 0.9}] [expr {$x + 0.3}] [expr {$y + 0.9}] 4 5
to_channel SUM $x $y

# RZ from AMP_OUT1 up to CC's top plate (COMP)
set x [expr {$cc_right + 2.5}]
set y [expr {$plate_bottom + 1.5 + $rz_l / 2.0}]
set reach [resistor rz rppd $x $y $rz_w $rz_l]
lassign [list [expr {$y - $reach}] [expr {$y + $reach}]] low high
stack [expr {$x - 0.9}] [expr {$high - 0.2}] [expr {$x + 0.9}] [expr {$high + 1.6}] 2 6
rect m6 [expr {[lindex $cc_top 2] - 1.0}] [expr {$high - 0.2}] [expr {$x + 0.9}] [expr {$high + 1.6}]
stack [expr {$x - 0.3}] [expr {$low - 0.3}] [expr {$x + 0.3}] [expr {$low + 0.2}] 2 4
to_channel AMP_OUT1 $x $low

# RISO from AMP_OUT to VDET
set x [expr {$x + 2.5}]
set y [expr {$plate_bottom + 1.5 + $riso_l / 2.0}]
set reach [resistor riso rppd $x $y $riso_w $riso_l]
lassign [list [expr {$y - $reach}] [expr {$y + $reach}]] low high
stack [expr {$x - 0.3}] [expr {$high - 0.2}] [expr {$x + 0.3}] [expr {$high + 0.4}] 2 4
to_channel AMP_OUT $x $high
set vdet_x [expr {$x + 1.2}]
set vdet_top $low
rect m2 [expr {$x - 0.3}] [expr {$low - 0.3}] [expr {$vdet_x + 0.3}] [expr {$low + 0.2}]
stack [expr {$vdet_x - 0.3}] [expr {$low - 0.3}] [expr {$vdet_x + 0.3}] [expr {$low + 0.2}] 2 4

# RS2 between the two second-stage tails
set x [expr {$vdet_x + 2.0}]
set y [expr {$plate_bottom + 0.5 + $rs2_l / 2.0}]
set reach [resistor rs2 rppd $x $y $rs2_w $rs2_l]
lassign [list [expr {$y - $reach}] [expr {$y + $reach}]] low high
drop $x $low [dict get $tail_tracks TAIL2_DET]
dict lappend tail_points TAIL2_DET $x
rect m2 [expr {$x - 0.3}] [expr {$high - 0.2}] [expr {$x + 1.3}] [expr {$high + 0.2}]
drop [expr {$x + 1.0}] $high [dict get $tail_tracks TAIL2_REP]
dict lappend tail_points TAIL2_REP [expr {$x + 1.0}]

# Tail tracks over the wells
dict for {net xs} $tail_points {
    track [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [dict get $tail_tracks $net]
}

puts "detector: resistors"

# Horizontal resistor bar centred at x y; returns the x of its end pads
proc bar {name type x y w l} {
    global extblock
    device $name $type $x $y w $w l $l bar 0 guard 0 angle 90
    if {$type eq "rppd"} {
        lappend extblock [list [expr {$x - $l / 2.0 - 0.61}] [expr {$y - $w / 2.0 - 0.18}] \
            [expr {$x + $l / 2.0 + 0.61}] [expr {$y + $w / 2.0 + 0.18}]]
    }
    set reach [expr {$l / 2.0 + ($type eq "rsil" ? 0.2 : 0.24)}]
    foreach pad [list [expr {$x - $reach}] [expr {$x + $reach}]] {
        rect m2 [expr {$pad - 0.25}] [expr {$y - 0.2}] [expr {$pad + 0.25}] [expr {$y + 0.2}]
    }
    return [list [expr {$x - $reach}] [expr {$x + $reach}]]
}

# Metal1 from an end pad out to x
proc riser {pad x y} {
    rect m1 [tcl::mathfunc::min $pad $x] [expr {$y - 0.2}] [tcl::mathfunc::max $pad $x] [expr {$y + 0.2}]
}

# Via1 onto a Metal2 line at x y
proc via_at {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
}

# Metal2 line joining the ends at x from y1 to y2
proc join_ends {x y1 y2} {
    vwire m2 $x [expr {[tcl::mathfunc::min $y1 $y2] - 0.2}] [expr {[tcl::mathfunc::max $y1 $y2] + 0.2}] 0.1
    foreach y [list $y1 $y2] {
        via_at $x $y
    }
}

# Column on Metal4 from a Metal1 riser end up to a channel track
proc column {net x y} {
    stack [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] 1 4
    to_channel $net $x $y
}

# RM1 and RM2 under the mirror, ABBA between dummies: left ends to their
# source tracks, right ends and dummies to the tap strip
lassign [dict get $group_extents l1] group_left group_right group_vss
set rm_x [expr {$group_left + 3.2 + $rm_l / 2.0 + 0.24}]
set y [expr {$nmos_bottom - 0.25 - 1.2}]
set rows {}
foreach kind {d a b b a d} {
    set y [expr {$y - $rm_w / 2.0 - 0.5}]
    lassign [bar rm_[llength $rows] rppd $rm_x $y $rm_w $rm_l] left right
    lappend rows [list $kind $y]
    set y [expr {$y - $rm_w / 2.0 - 0.5}]
}
set rm_bottom $y
foreach kind {a b d} net {MIRROR_SRC1 MIRROR_SRC2 VSS} level {0.8 1.6 2.4} {
    set ys {}
    foreach row $rows {
        if {[lindex $row 0] eq $kind} {
            lappend ys [lindex $row 1]
            riser $left [expr {$left - $level - 0.1}] [lindex $row 1]
        }
    }
    set x [expr {$left - $level}]
    join_ends $x [lindex $ys 0] [lindex $ys end]
    if {$net eq "VSS"} {
        vwire m2 $x [lindex $ys 0] $group_vss 0.1
        via_at $x $group_vss
    } else {
        drop $x [lindex $ys 0] [lindex [dict get $low_tracks $net] 0]
    }
}
set x [expr {$group_right - 1.6}]
foreach row $rows {
    riser $right [expr {$x + 0.1}] [lindex $row 1]
    via_at $x [lindex $row 1]
}
vwire m2 $x [expr {[lindex $rows end 1] - 0.2}] $group_vss 0.1
via_at $x $group_vss

# RQ over MQ1 and MQ2, from the BIAS_Q2 track to the tap strip
lassign [dict get $group_extents q2] group_left group_right group_vss
set low_y [lindex [dict get $low_tracks BIAS_Q2] 0]
set y [expr {$low_y + 0.25 + 1.2 + $rq_w / 2.0}]
lassign [bar rq rppd [expr {($group_left + $group_right) / 2.0}] $y $rq_w $rq_l] left right
set x [expr {$group_left + 1.6}]
riser $left $x $y
via_at $x $y
drop $x $y $low_y
set x [expr {$group_right - 1.6}]
riser $right $x $y
via_at $x $y
vwire m2 $x $y $group_vss 0.1
via_at $x $group_vss

# Long resistors right of the NMOS band, top to bottom: RLA and RLB
# interleaved (a, b), RF (f) and RSH, each group between dummies. Bars in
# series join at alternate ends, RLA's and the RF joints 0.8 um out and RLB's
# 1.6 um out; every terminal is on the left, with a VSS line beyond them.
set res_top [expr {$channel_bottom - 1.0}]
set rl_bar [expr {$rl_l / $rl_bars}]
set rf_bar [expr {$rf_l / $rf_bars}]
set rf_pad_left [expr {$nmos_right + 12.0}]
set left_vss [expr {$rf_pad_left - 4.6}]
set res_x [expr {$rf_pad_left + $rf_bar / 2.0 + 0.2}]
set rows {d}
for {set k 0} {$k < $rl_bars} {incr k} {lappend rows a$k b$k}
lappend rows d - d
for {set k 0} {$k < $rf_bars} {incr k} {lappend rows f$k}
lappend rows d
set y $res_top
set pads [dict create]
set dummies {}
set count 0
set gap [lsearch $rows -]
foreach row $rows k [lsearch -all $rows *] {
    set y [expr {$y - $bar_pitch}]
    if {$row eq "-"} continue
    set length [expr {$k < $gap ? $rl_bar : $rf_bar}]
    incr count
    lassign [bar r$count rsil $res_x $y [expr {$k < $gap ? $rl_w : $rf_w}] $length] left right
    dict set pads $row [list $y $left $right]
    if {$row eq "d"} {lappend dummies [list $y $left $right]}
}
set rows_bottom $y
set res_vss [expr {$res_x + $rf_bar / 2.0 + 0.2 + 2.4}]
foreach {prefix bars level} [list a $rl_bars 0.8 b $rl_bars 1.6 f $rf_bars 0.8] {
    for {set k 0} {$k < $bars - 1} {incr k} {
        lassign [dict get $pads $prefix$k] y1 left1 right1
        lassign [dict get $pads $prefix[expr {$k + 1}]] y2 left2 right2
        if {$k % 2 == 0} {
            set x [expr {$right1 + $level}]
            riser $right1 [expr {$x + 0.1}] $y1
            riser $right2 [expr {$x + 0.1}] $y2
        } else {
            set x [expr {$left1 - $level}]
            riser $left1 [expr {$x - 0.1}] $y1
            riser $left2 [expr {$x - 0.1}] $y2
        }
        join_ends $x $y1 $y2
    }
}

# Terminals: the first bars up to the channel, the last bars to the VSS line on the left
set last [expr {$rl_bars - 1}]
foreach row [list a0 b0 f0 f[expr {$rf_bars - 1}]] net {OUT1_DET OUT1_REP SUM AMP_OUT} offset {2.6 3.6 2.6 3.6} {
    lassign [dict get $pads $row] y left
    set x [expr {$left - $offset}]
    riser $left $x $y
    column $net $x $y
}
foreach row [list a$last b$last] {
    lassign [dict get $pads $row] y left
    riser $left [expr {$left_vss - 0.1}] $y
    via_at $left_vss $y
}

# RSH under RF, from SUM to VSS
set y [expr {$rows_bottom - $bar_pitch - 1.0}]
lassign [bar rsh rppd $res_x $y $rsh_w $rsh_l] left right
set x [expr {$rf_pad_left - 2.6}]
riser $left $x $y
stack [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] 1 4
vwire m4 $x $y [lindex [dict get $pads f0] 0] 0.3
riser $right [expr {$res_vss + 0.1}] $y
via_at $res_vss $y
set res_bottom [expr {$y - 1.5}]

# Dummies tied to the VSS lines at both ends
foreach dummy $dummies {
    lassign $dummy y left right
    riser $left [expr {$left_vss - 0.1}] $y
    via_at $left_vss $y
    riser $right [expr {$res_vss + 0.1}] $y
    via_at $res_vss $y
}

# Channel tracks, checked against their neighbours on the same level
set idet_x [expr {[lindex [dict get $group_extents b7] 1] + 0.75}]
reach IDET $idet_x
foreach level $channel_levels {
    set last ""
    foreach net $level {
        set xs [dict get $channel $net]
        if {$last ne "" && [tcl::mathfunc::min {*}$xs] - [tcl::mathfunc::max {*}[dict get $channel $last]] < 1.0} {
            error "channel tracks of $last and $net overlap"
        }
        set last $net
    }
}
dict for {net xs} $channel {
    track [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [dict get $tracks $net]
}

puts "detector: edge ring and pins"

# Move the block up so that its edge ring sits at the origin, with the
# EXTBlock boxes that go with it
set block_right [expr {[lindex [dict get $columns AMP_OUT] 0] + 0.3 + 3.6}]
set block_top [expr {[tcl::mathfunc::max $array_top [expr {$rfout_y + 1.0}]] + 3.6}]
set lift [expr {3.6 - [tcl::mathfunc::min $res_bottom [expr {$rm_bottom - 1.0}]]}]
box values -10um [expr {-$lift - 10.0}]um [expr {$block_right + 10.0}]um [expr {$block_top + 10.0}]um
select area
move n ${lift}um
select clear
set extblock [lmap box $extblock {
    lassign $box x1 y1 x2 y2
    list $x1 [expr {$y1 + $lift}] $x2 [expr {$y2 + $lift}]
}]
foreach name {array_top array_bottom vss_strip} {
    set $name [expr {[set $name] + $lift}]
}
dict for {net y} $tracks {
    dict set tracks $net [expr {$y + $lift}]
}
set dummies [lmap dummy $dummies {lreplace $dummy 0 0 [expr {[lindex $dummy 0] + $lift}]}]
set block_top [expr {$block_top + $lift}]

# VSS ring on the edge, Metal1 to Metal3
edge_ring $block_right $block_top 2.0
foreach x [list $left_vss $res_vss] {
    vwire m2 $x 1.0 [lindex $dummies 0 0] 0.1
}

# Pins: VSS on the ring, VDD from the array's strap column, IDET and VDET on the lower edge
rect m3 0 [expr {$vss_strip - 2.0}] 2.6 [expr {$vss_strip + 2.0}]
pin VSS m3 0 [expr {$vss_strip - 2.0}] 1.0 [expr {$vss_strip + 2.0}]
vwire m4 $vdd_column $array_top $block_top 0.5
pin VDD m4 [expr {$vdd_column - 0.5}] [expr {$block_top - 1.0}] [expr {$vdd_column + 0.5}] $block_top
set y [dict get $tracks IDET]
stack [expr {$idet_x - 0.3}] [expr {$y - 0.25}] [expr {$idet_x + 0.3}] [expr {$y + 0.25}] 3 4
vwire m4 $idet_x 0 $y 0.3
pin IDET m4 [expr {$idet_x - 0.3}] 0 [expr {$idet_x + 0.3}] 1.0
vwire m4 $vdet_x 0 [expr {$vdet_top + $lift}] 0.3
pin VDET m4 [expr {$vdet_x - 0.3}] 0 [expr {$vdet_x + 0.3}] 1.0

# Label the inner nets that benches probe
foreach net {BIAS_P BIAS_C BIAS_Q1 AMP_OUT SUM MIRROR} {
    set x [expr {[tcl::mathfunc::min {*}[dict get $channel $net]] + 0.1}]
    set y [dict get $tracks $net]
    box values ${x}um [expr {$y - 0.1}]um [expr {$x + 0.2}]um [expr {$y + 0.1}]um
    label $net c m3
}

write_layout detector $out_dir
quit -noprompt
