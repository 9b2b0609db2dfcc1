# Parasitic extraction of one cell for simulation (Magic).
# Environment (set by extract/pex.py):
#   PEX_CELL  cell name          PEX_SRC   folder holding <cell>.mag, or a GDS file
#   PEX_WORK  scratch folder for .ext files (ext2spice reads them from here)
#   PEX_MODE  rc: R and C (extresist); c: C only
#   PEX_OUT   netlist to write
# Prints `PEX_OK <cell> <mode> <netlist>` at the end; pex.py fails without it.
set cell $env(PEX_CELL)
set src  $env(PEX_SRC)
set work $env(PEX_WORK)
set mode $env(PEX_MODE)
set out  $env(PEX_OUT)

if {[file isdirectory $src]} {
    addpath $src
    load $cell -dereference
} else {
    # A kit library GDS, read for comparison only.
    gds flatglob *VIA*
    gds readonly true
    gds read $src
    load $cell
}
if {[cellname list exists $cell] == 0} {
    puts "PEX_ERROR no cell $cell in $src"
    quit -noprompt
}
cd $work
select top cell
extract path $work
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice cthresh 0
if {$mode eq "rc"} {
    extresist tolerance 10
    extresist all
    ext2spice extresist on
    ext2spice rthresh 0
} else {
    ext2spice extresist off
}
ext2spice -o $out
puts "PEX_OK $cell $mode $out"
quit -noprompt
