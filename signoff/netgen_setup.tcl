# netgen setup for cell LVS: the kit's sky130A_setup.tcl, then W and L compared exactly.
# The kit allows 1 % on W and L, so a width 5 nm off (0.7 % of 0.74 um) would match; our layout is
# drawn to the schematic's W and L on the 5 nm grid, so any difference is an error. Fingers still
# add up (the kit's `parallel {w add}` stays).
source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
set bract_tight 0
foreach dev $cells1 {
    if {![catch {property "-circuit1 $dev" tolerance {l 0} {w 0}}]} { incr bract_tight }
}
foreach dev $cells2 {
    if {![catch {property "-circuit2 $dev" tolerance {l 0} {w 0}}]} { incr bract_tight }
}
puts "BRACT_NETGEN_EXACT_WL $bract_tight device classes"
