# Aalsig layout procedures

# Layer names by metal level; cut k joins metal k and k+1
set metal {- m1 m2 m3 m4 m5 m6 m7}
set cut {- via1 via2 via3 via4 via5 via6}

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Paint metals lo..hi over a box with the cuts between them
proc stack {x1 y1 x2 y2 lo hi} {
    for {set level $lo} {$level <= $hi} {incr level} {
        rect [lindex $::metal $level] $x1 $y1 $x2 $y2
    }
    for {set level $lo} {$level < $hi} {incr level} {
        set inset [expr {$level == 5 ? 0.32 : 0.06}]
        rect [lindex $::cut $level] [expr {min($x1,$x2) + $inset}] [expr {min($y1,$y2) + $inset}] \
            [expr {max($x1,$x2) - $inset}] [expr {max($y1,$y2) - $inset}]
    }
}

# Kit cell of a device, made once for each set of parameters. Magic names a
# generated cell by a short hash of its parameters, and a second set that
# hashes alike is drawn on top of the first one's cell. A tag parameter, which
# no generator reads, gives the second set a cell of its own.
set generated [dict create]
proc kit_cell {name type wanted} {
    global generated
    set tag 0
    while {1} {
        set parameters [magic::gencell_defaults $type sg13g2 $wanted]
        if {[catch {set parameters [sg13g2::${type}_check $parameters]} message]} {
            puts stderr "$name: $message"
        }
        set parameters [magic::gencell_defaults $type sg13g2 $parameters]
        set cell ${type}_[magic::get_gencell_hash $parameters]
        if {![dict exists $generated $cell]} {
            if {$tag > 0} {
                puts "$name: hash taken by another device, drawn as $cell with tag $tag"
            }
            magic::gencell_makecell sg13g2::$type {*}$parameters
            dict set generated $cell $parameters
            return $cell
        }
        if {[dict get $generated $cell] eq $parameters} {
            return $cell
        }
        dict set wanted tag [incr tag]
    }
}

# Place a kit device with its origin at x y, turned by angle
proc device {name type x y args} {
    set angle 0
    if {[dict exists $args angle]} {
        set angle [dict get $args angle]
        dict unset args angle
    }
    set cell [kit_cell $name $type $args]
    box values 0 0 0 0
    getcell $cell $angle child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
    return $cell
}

# Label a port on metal
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# Ptap ring, inner edge at the given box
proc ring {x1 y1 x2 y2 {width 0.6}} {
    set outer [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]]
    lassign $outer ox1 oy1 ox2 oy2
    set half [expr {$width / 2.0}]
    foreach side [list \
        [list $ox1 $oy1 $ox2 $y1] [list $ox1 $y2 $ox2 $oy2] \
        [list $ox1 $oy1 $x1 $oy2] [list $x2 $oy1 $ox2 $oy2]] {
        lassign $side a b c d
        rect psd $a $b $c $d
        rect m1 $a $b $c $d
    }
    set inset [expr {$half - 0.1}]
    foreach side [list \
        [list [expr {$ox1 + $inset}] [expr {$oy1 + $inset}] [expr {$ox2 - $inset}] [expr {$y1 - $inset}]] \
        [list [expr {$ox1 + $inset}] [expr {$y2 + $inset}] [expr {$ox2 - $inset}] [expr {$oy2 - $inset}]] \
        [list [expr {$ox1 + $inset}] [expr {$oy1 + $inset}] [expr {$x1 - $inset}] [expr {$oy2 - $inset}]] \
        [list [expr {$x2 + $inset}] [expr {$oy1 + $inset}] [expr {$ox2 - $inset}] [expr {$oy2 - $inset}]]] {
        lassign $side a b c d
        rect psc $a $b $c $d
    }
    return $outer
}

# VSS ring round a block: a ptap ring of the given width from 0.6 um inside the
# edge, with Metal1 to Metal3 stacked on it
proc edge_ring {width height ring_width} {
    set inner [expr {0.6 + $ring_width}]
    ring $inner $inner [expr {$width - $inner}] [expr {$height - $inner}] $ring_width
    foreach {x1 y1 x2 y2} [list 0.6 0.6 [expr {$width - 0.6}] $inner \
            0.6 [expr {$height - $inner}] [expr {$width - 0.6}] [expr {$height - 0.6}] \
            0.6 0.6 $inner [expr {$height - 0.6}] \
            [expr {$width - $inner}] 0.6 [expr {$width - 0.6}] [expr {$height - 0.6}]] {
        stack $x1 $y1 $x2 $y2 1 3
    }
}

# Diffusion strip pitch and via span of a MOS finger, as the kit's generator draws them
proc finger_pitch {l} {
    return [expr {$l + 0.38}]
}

proc via_span {w l} {
    return [expr {$l < 0.42 ? $w - 0.36 : $w - 0.15}]
}

# MIM capacitor centred at x y; returns the top plate box
proc mim {name x y side} {
    device $name cap_cmim $x $y w $side l $side wmax 75 lmax 75
    set half [expr {$side / 2.0 - 0.2}]
    return [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# Bottom plate edge of a MIM (Metal5 surround)
proc plate {x y side} {
    set half [expr {$side / 2.0 + 0.6}]
    return [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# Poly resistor bar, terminals on Metal2 at y +- reach; returns the reach.
# Magic writes rppd without its EXTBlock, so each one's box is kept for a
# GDS cell of that layer that is read back before the layout is written.
set extblock {}
proc resistor {name type x y w l} {
    global extblock
    device $name $type $x $y w $w l $l bar 0 guard 0
    if {$type eq "rppd"} {
        set half_w [expr {$w / 2.0 + 0.18}]
        set half_l [expr {$l / 2.0 + 0.61}]
        lappend extblock [list [expr {$x - $half_w}] [expr {$y - $half_l}] [expr {$x + $half_w}] [expr {$y + $half_l}]]
    }
    return [expr {$l / 2.0 + ($type eq "rsil" ? 0.2 : 0.28)}]
}

# Round a finger width to the 10 nm that keeps its centre on the grid
proc finger_width {total fingers} {
    return [expr {round($total / $fingers * 100.0) / 100.0}]
}

# Bias unit with vias on every strip; the top of its diffusion is at ytop. Returns the strip x
proc unit {name type x ytop w l nf} {
    device $name $type $x [expr {$ytop - $w / 2.0}] w $w l $l nf $nf guard 0 conn_gates 1 viagate 0
    set pitch [finger_pitch $l]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    return $strips
}

# One-finger dummy under a Metal1 plate; returns the plate box
proc dummy_unit {name type x ytop w l} {
    device $name $type $x [expr {$ytop - $w / 2.0}] w $w l $l nf 1 guard 0 viagate 0 viadrn 0 viasrc 0
    set half [expr {[finger_pitch $l] / 2.0 + 0.13}]
    set box [list [expr {$x - $half}] [expr {$ytop - $w - 0.37}] [expr {$x + $half}] [expr {$ytop + 0.37}]]
    rect m1 {*}$box
    return $box
}

# Via2 on the Metal2 column of a strip
proc dot {x y1 y2} {
    rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# Tap on the top gate bar (or the bottom one, side -1), stacked up to metal hi
proc gate_tap {x ytop hi {side 1} {w 0}} {
    if {$side > 0} {
        rect m1 [expr {$x - 0.2}] [expr {$ytop + 0.14}] [expr {$x + 0.2}] [expr {$ytop + 0.8}]
        stack [expr {$x - 0.2}] [expr {$ytop + 0.35}] [expr {$x + 0.2}] [expr {$ytop + 0.8}] 1 $hi
        return [expr {$ytop + 0.575}]
    }
    set ybot [expr {$ytop - $w}]
    rect m1 [expr {$x - 0.2}] [expr {$ybot - 0.8}] [expr {$x + 0.2}] [expr {$ybot - 0.14}]
    stack [expr {$x - 0.2}] [expr {$ybot - 0.8}] [expr {$x + 0.2}] [expr {$ybot - 0.35}] 1 $hi
    return [expr {$ybot - 0.575}]
}

# Metal1 bridge from a drain strip to the gate bar above it
proc diode {x ytop} {
    rect m1 [expr {$x - 0.13}] [expr {$ytop - 0.2}] [expr {$x + 0.13}] [expr {$ytop + 0.3}]
}

# Vertical wire
proc vwire {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Minimal GDS writer for one cell of rectangles on one layer
proc gds_record {type datatype {data ""}} {
    return [binary format Scc [expr {4 + [string length $data]}] $type $datatype]$data
}

proc gds_text {text} {
    if {[string length $text] % 2} {append text "\0"}
    return $text
}

proc write_gds_rects {path name layer datatype rects} {
    set stamp [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set units [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A53]
    set out [gds_record 0 2 [binary format S 600]]
    append out [gds_record 1 2 $stamp] [gds_record 2 6 [gds_text $name]] [gds_record 3 5 $units]
    append out [gds_record 5 2 $stamp] [gds_record 6 6 [gds_text $name]]
    foreach rect $rects {
        lassign [lmap value $rect {expr {round($value * 1000)}}] x1 y1 x2 y2
        append out [gds_record 8 0] [gds_record 13 2 [binary format S $layer]] \
            [gds_record 14 2 [binary format S $datatype]]
        append out [gds_record 16 3 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
        append out [gds_record 17 0]
    }
    append out [gds_record 7 0] [gds_record 4 0]
    set file [open $path wb]
    puts -nonewline $file $out
    close $file
}


# Add EXTBlock over every rppd, then write the GDS
proc write_layout {cell out_dir} {
    global extblock
    puts "$cell: EXTBlock over [llength $extblock] rppd"
    set extblock_gds [file join $out_dir ${cell}_extblock.gds]
    write_gds_rects $extblock_gds ${cell}_extblock 111 0 $extblock
    gds readonly true
    gds read $extblock_gds
    load $cell
    box values 0 0 0 0
    getcell ${cell}_extblock child 0 0 parent 0 0

    select top cell
    set gds [file join $out_dir $cell.gds]
    gds write $gds

    # Magic writes the GDS even where a cut found no room in its metal and was
    # left out, so any such entry removes the file and stops make.
    set problems [feedback count]
    for {set k 1} {$k <= $problems} {incr k} {
        feedback find $k
        puts stderr "$cell: GDS problem at [box values] um:"
        feedback why
    }
    if {$problems > 0} {
        file delete $gds
        puts stderr "$cell: $problems GDS problems, removed [file tail $gds]"
        exit 1
    }
    puts "$cell: wrote $gds"
}
