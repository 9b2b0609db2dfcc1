# Build the abutment test arrays from the cells' .mag files, as .mag and .gds.
# Env: BRACT_MAG (cell .mag folder), BRACT_TAP (tap cell), BRACT_CELLS (logic cells),
#      BRACT_FILLS (fill cells), BRACT_OUT (output folder), BRACT_N (copies per row, >= 3).
# For each logic cell C:
#   C__tcell  TAP | C | TAP
#   C__array  TAP C..C TAP, and above it the same row mirrored about X, sharing the VPWR rail
# and FILL__array: TAP FILL.. C FILL.. C .. TAP twice the same way (every fill beside logic).
# Places by FIXED_BBOX (the placement box), not by the drawn bbox with its nwell overhang.
# Prints `ARRAY <name> <w> <h>` per array and `ARRAYS_DONE <n>`.
source [file join [file dirname [info script]] common.tcl]
set magdir [bract_env BRACT_MAG]
set out [file normalize [bract_env BRACT_OUT]]
set tap [bract_env BRACT_TAP]
set cells [bract_env BRACT_CELLS]
set fills [bract_env BRACT_FILLS]
set ncopy [bract_env BRACT_N]
if {$ncopy < 3} { bract_die "BRACT_N must be at least 3" }
file mkdir $out
bract_magpath $magdir
units internal

# Widths and the common row height, from each cell's FIXED_BBOX.
set row ""
foreach c [concat [list $tap] $cells $fills] {
    bract_load $magdir $c
    lassign [bract_fixed_bbox $c] x1 y1 x2 y2
    if {$x1 != 0 || $y1 != 0} { bract_die "cell $c FIXED_BBOX does not start at 0 0: $x1 $y1" }
    set w($c) $x2
    if {$row eq ""} { set row $y2 } elseif {$row != $y2} { bract_die "cell $c height $y2 differs from $row" }
}

# Place a list of cells left to right; flip=1 mirrors about X into the row above.
proc place_row {names flip} {
    global w row
    global placed
    set x 0
    foreach c $names {
        incr placed
        if {$flip} {
            getcell $c 180h child 0 0 parent $x [expr {2 * $row}]
        } else {
            getcell $c child 0 0 parent $x 0
        }
        incr x $w($c)
    }
    return $x
}

proc make_array {name rows} {
    global out row placed
    set placed 0
    cellname create $name
    load $name
    set width 0
    set flip 0
    foreach r $rows {
        set width [place_row $r $flip]
        set flip [expr {!$flip}]
    }
    property FIXED_BBOX "0 0 $width [expr {[llength $rows] * $row}]"
    select top cell
    gds write [file join $out $name.gds]
    # `save PATH` would rename the cell to PATH: save by name from inside the folder.
    set here [pwd]
    cd $out
    save $name
    cd $here
    puts "ARRAY $name $width [expr {[llength $rows] * $row}] instances=$placed"
}

set n 0
foreach c $cells {
    make_array ${c}__tcell [list [list $tap $c $tap]]
    set r [list $tap]
    for {set i 0} {$i < $ncopy} {incr i} { lappend r $c }
    lappend r $tap
    make_array ${c}__array [list $r $r]
    incr n 2
}
# Every fill between logic cells and against a tap, in two rows sharing the rail.
set r [list $tap]
foreach f $fills { lappend r $f [lindex $cells 0] }
foreach f $fills { lappend r $f }
lappend r $tap
make_array FILL__array [list $r $r]
incr n
puts "ARRAYS_DONE $n"
quit -noprompt
