# Write one GDS per cell from its .mag: build/gds/<CELL>.gds.
# Env: BRACT_MAG (folder of .mag), BRACT_CELLS (names), BRACT_OUT (GDS folder).
# Prints `GDS_WRITTEN <cell> <file>` per cell, then `GDS_DONE <n>`.
source [file join [file dirname [info script]] common.tcl]
set magdir [bract_env BRACT_MAG]
set out [file normalize [bract_env BRACT_OUT]]
file mkdir $out
bract_magpath $magdir
set n 0
foreach c [bract_env BRACT_CELLS] {
    bract_load $magdir $c
    select top cell
    gds write [file join $out $c.gds]
    puts "GDS_WRITTEN $c [file join $out $c.gds]"
    incr n
}
puts "GDS_DONE $n"
quit -noprompt
