# Merge the routed DEF with the real cell layouts (.mag) into one GDS.
# signoff/run_magic.sh flow/merge.tcl
# Environment: FLOW_TLEF (kit tech LEF: vias and layers of the routing),
#   FLOW_MAG (folder of our .mag cells), FLOW_DEF (routed DEF), FLOW_TOP,
#   FLOW_CELLS (cell names to load from FLOW_MAG), FLOW_GDS (output).
# The cells come from their .mag files, never from LEF abstracts: each is
# loaded before the DEF is read, and the script stops if a loaded cell has
# no geometry. Prints MERGE_OK / MERGE_ERROR.
foreach v {FLOW_TLEF FLOW_MAG FLOW_DEF FLOW_TOP FLOW_CELLS FLOW_GDS} {
  if {![info exists ::env($v)]} { puts "MERGE_ERROR $v is not set"; quit -noprompt }
}
drc off
crashbackups stop
snap internal
addpath $::env(FLOW_MAG)
foreach c $::env(FLOW_CELLS) {
  set f [file join $::env(FLOW_MAG) $c.mag]
  if {![file exists $f]} { puts "MERGE_ERROR $f is missing"; quit -noprompt }
  load $c
  select top cell
  set bb [select bbox]
  if {[lindex $bb 2] <= [lindex $bb 0] || [lindex $bb 3] <= [lindex $bb 1]} {
    puts "MERGE_ERROR $c has no geometry"; quit -noprompt
  }
  puts "MERGE_CELL $c"
}
lef read $::env(FLOW_TLEF)
def read $::env(FLOW_DEF)
set top $::env(FLOW_TOP)
load $top
select top cell
# Every instance must refer to a cell read from FLOW_MAG, not a LEF abstract.
foreach c [cellname list children $top] {
  if {[lsearch -exact $::env(FLOW_CELLS) $c] < 0} {
    puts "MERGE_ERROR instance master $c is not one of our cells"; quit -noprompt
  }
}
gds write $::env(FLOW_GDS)
puts "MERGE_OK $top [llength [cellname list children $top]] cell masters -> $::env(FLOW_GDS)"
quit -noprompt
