# Magic full DRC of one top cell, flattened so that faults inside subcells count too
# (hierarchical `drc list count` only reports the top cell's own and interaction errors).
# Env: BRACT_IN (a .gds file, or a .mag file), BRACT_TOP (top cell).
# Prints `DRC_TOP`, `DRC_BBOX`, then `DRC_RULE <count> <reason>` per rule and `DRC_COUNT <n>`.
source [file join [file dirname [info script]] common.tcl]
set in [file normalize [bract_env BRACT_IN]]
set top [bract_env BRACT_TOP]
if {![file exists $in]} { bract_die "no input $in" }
if {[string match *.gds $in]} {
    gds flatglob *VIA*
    gds flatglob *via*
    gds read $in
} else {
    bract_magpath [file dirname $in]
}
if {[string match *.gds $in] && [lsearch -exact [cellname list allcells] $top] < 0} {
    bract_die "top cell $top is not in $in"
}
if {![string match *.gds $in] && [file rootname [file tail $in]] ne $top} {
    bract_die "top cell $top is not the cell of $in"
}
load $top
if {[bract_empty]} { bract_die "top cell $top is empty" }
select top cell
set flat ${top}__drcflat
flatten $flat
load $flat
if {[bract_empty]} { bract_die "flattened $top is empty" }
select top cell
puts "DRC_TOP $top (flattened as $flat)"
puts "DRC_BBOX [box values] (internal units)"
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
foreach {why boxes} [drc listall why] {
    puts "DRC_RULE [llength $boxes] $why"
    foreach b [lrange $boxes 0 2] { puts "DRC_AT $b : $why" }
}
puts "DRC_COUNT $n"
quit -noprompt
