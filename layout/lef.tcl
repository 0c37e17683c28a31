# Abstract view of a drawn block

# Direction and use of every pin, by block
set pin_table {
    aalsig_core {
        RFIN    {input analog}
        RFOUT   {output analog}
        S1      {inout analog}
        D1      {inout analog}
        D2      {inout analog}
        IDET    {output analog}
        VDD     {inout power}
        VDD1    {inout power}
        VDD2    {inout power}
        VSS     {inout ground}
    }
    injector {
        TESTIN  {input analog}
        TEST_EN {input signal}
        INJ     {output analog}
        VSS     {inout ground}
    }
    detector {
        RFOUT   {input analog}
        IDET    {input analog}
        VDET    {output analog}
        VDD     {inout power}
        VSS     {inout ground}
    }
    ls1 {
        A       {inout analog}
        B       {inout analog}
        VSS     {inout ground}
    }
    ld1 {
        A       {inout analog}
        B       {inout analog}
        VSS     {inout ground}
    }
    ld2 {
        A       {inout analog}
        B       {inout analog}
        VSS     {inout ground}
    }
}

proc fail {message} {
    puts stderr "$::cell: $message"
    exit 1
}

set cell $env(CELL)
set out_dir [file normalize [file join [file dirname [info script]] .. build layout]]
if {![dict exists $pin_table $cell]} {
    fail "no pins listed for this block in layout/lef.tcl"
}
set pins [dict get $pin_table $cell]

# Read the block back from its GDS, so the LEF describes what signoff checks
gds readonly true
gds read [file join $out_dir $cell.gds]
load $cell
box values 0 0 0 0

# Set direction and use on every port label
set found {}
for {set index [port first]} {$index >= 0} {set index [port $index next]} {
    set name [port $index name]
    if {![dict exists $pins $name]} {
        fail "pin $name is not listed in layout/lef.tcl"
    }
    lassign [dict get $pins $name] direction use
    port $index class $direction
    port $index use $use
    lappend found $name
}

# Check that every listed pin was found
foreach name [dict keys $pins] {
    if {$name ni $found} {
        fail "listed pin $name is not in the layout"
    }
}

lef write [file join $out_dir $cell.lef] -hide
puts "$cell: [llength [lsort -unique $found]] pins, wrote [file join $out_dir $cell.lef]"
quit -noprompt
