# Extract one cell for LVS: <OUT>/<TOP>.spice (ext2spice lvs), hierarchical as drawn.
# Env: BRACT_IN (.mag file or .gds file), BRACT_TOP, BRACT_OUT (folder; .ext files go there too).
# The subckt's ports keep the layout's order (the .mag `port` numbers, which Magic also carries
# through its GDS): no `port renumber`, which sorts them by name. lvs_judge.py compares that order
# with the schematic's.
# Prints `EXTRACT_DONE <file>` at the end.
source [file join [file dirname [info script]] common.tcl]
set in [file normalize [bract_env BRACT_IN]]
set top [bract_env BRACT_TOP]
set out [file normalize [bract_env BRACT_OUT]]
if {![file exists $in]} { bract_die "no input $in" }
file mkdir $out
if {[string match *.gds $in]} {
    gds flatglob *VIA*
    gds flatglob *via*
    gds read $in
    if {[lsearch -exact [cellname list allcells] $top] < 0} { bract_die "top cell $top is not in $in" }
} else {
    if {[file rootname [file tail $in]] ne $top} { bract_die "top cell $top is not the cell of $in" }
    bract_magpath [file dirname $in]
}
load $top
if {[bract_empty]} { bract_die "top cell $top is empty" }
# ext2spice reads the .ext files from the current folder: work inside OUT.
cd $out
extract path $out
extract all
ext2spice lvs
ext2spice format ngspice
ext2spice -o [file join $out $top.spice]
if {![file exists [file join $out $top.spice]]} { bract_die "ext2spice wrote nothing" }
puts "EXTRACT_DONE [file join $out $top.spice]"
quit -noprompt
