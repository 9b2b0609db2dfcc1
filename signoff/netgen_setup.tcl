# netgen setup for cell LVS: the kit's sky130A_setup.tcl, then W and L compared exactly.
# The kit allows 1 % on W and L, so a width 5 nm off (0.7 % of 0.74 um) would match; our layout is
# drawn to the schematic's W and L on the 5 nm grid, so any difference is an error. Fingers still
# add up (the kit's `parallel {w add}` stays).
# The device classes come from lvs.sh (BRACT_LVS_CLASSES: every device model of the schematic and
# of the extracted layout). Each class reports its setting per circuit as netgen reads it back:
#   BRACT_NETGEN_TOLERANCE <class> circuit<1|2> w=<tolerance> l=<tolerance>
# or BRACT_NETGEN_TOLERANCE_FAILED <class> circuit<1|2>: <why>; lvs_judge.py requires a report of
# w=0 and l=0 for every class on both circuits. The value is written 0.0: netgen stores a bare 0
# as an integer and reads back a meaningless double for it.
source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
foreach dev $::env(BRACT_LVS_CLASSES) {
    foreach c {1 2} {
        if {[catch {property "-circuit$c $dev" tolerance {l 0.0} {w 0.0}} err]} {
            puts "BRACT_NETGEN_TOLERANCE_FAILED $dev circuit$c: $err"
            continue
        }
        if {[catch {property "-circuit$c $dev"} props]} {
            puts "BRACT_NETGEN_TOLERANCE_FAILED $dev circuit$c: read back: $props"
            continue
        }
        set tol [dict create w none l none]
        foreach p $props {
            if {[lindex $p 0] in {w l}} { dict set tol [lindex $p 0] [lindex $p 2] }
        }
        puts "BRACT_NETGEN_TOLERANCE $dev circuit$c w=[dict get $tol w] l=[dict get $tol l]"
    }
}
