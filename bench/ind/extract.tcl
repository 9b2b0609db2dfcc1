# The independent bench's own extraction of one cell (Magic; bench/ind/extract.py runs it).
# Shares nothing with extract/pex.tcl. Environment:
#   IND_CELL  cell name        IND_MAG  folder holding <cell>.mag (build/mag)
#   IND_WORK  folder for the .ext files and the two netlists (ext2spice reads .ext from
#             the current folder, so this script cd's there first)
# Writes, from ONE extraction:
#   <cell>.c.spice   C only (ext2spice, cthresh 0): every net's total capacitance
#   <cell>.rc.spice  R and C (extresist tolerance 10, rthresh 0, cthresh 0)
# and prints `IND_EXTRACT_OK <cell>` last. Magic exits 0 after errors, so extract.py
# fails without the marker.
set cell $env(IND_CELL)
set mag  $env(IND_MAG)
set work $env(IND_WORK)

addpath $mag
load $cell -dereference
if {[cellname list exists $cell] == 0} {
    puts "IND_EXTRACT_ERROR no cell $cell in $mag"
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
ext2spice extresist off
ext2spice -o $work/$cell.c.spice
extresist tolerance 10
extresist all
ext2spice extresist on
ext2spice rthresh 0
ext2spice cthresh 0
ext2spice -o $work/$cell.rc.spice
puts "IND_EXTRACT_OK $cell"
quit -noprompt
