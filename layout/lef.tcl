# Abstract view of a drawn block

# Read the block back from its GDS, so the LEF describes what signoff checks
set cell $env(CELL)
set out_dir [file normalize [file join [file dirname [info script]] .. build layout]]
gds readonly true
gds read [file join $out_dir $cell.gds]
load $cell
lef write [file join $out_dir $cell.lef] -hide
puts "$cell: wrote [file join $out_dir $cell.lef]"
quit -noprompt
