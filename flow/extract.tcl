# Extract the merged block GDS for LVS (devices and connectivity, no parasitics).
# Run from the output folder (ext2spice reads the .ext files of the current folder):
# signoff/run_magic.sh flow/extract.tcl
# Environment: FLOW_GDS (merged GDS), FLOW_TOP, FLOW_SPICE (output netlist).
# Prints EXTRACT_OK / EXTRACT_ERROR.
foreach v {FLOW_GDS FLOW_TOP FLOW_SPICE} {
  if {![info exists ::env($v)]} { puts "EXTRACT_ERROR $v is not set"; quit -noprompt }
}
drc off
crashbackups stop
gds flatglob *VIA*
gds flatglob *via*
gds read $::env(FLOW_GDS)
set top $::env(FLOW_TOP)
if {[lsearch -exact [cellname list allcells] $top] < 0} {
  puts "EXTRACT_ERROR $top is not in $::env(FLOW_GDS)"; quit -noprompt
}
load $top
select top cell
port renumber
extract no all
extract do local
extract all
ext2spice lvs
ext2spice -o $::env(FLOW_SPICE)
if {![file exists $::env(FLOW_SPICE)]} { puts "EXTRACT_ERROR no netlist written"; quit -noprompt }
puts "EXTRACT_OK $top -> $::env(FLOW_SPICE)"
quit -noprompt
