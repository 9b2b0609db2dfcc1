# netgen block LVS: extracted layout against the routed netlist plus the cell schematics.
# netgen -batch source flow/lvs.tcl, with the environment:
#   FLOW_LAYOUT (extracted SPICE), FLOW_CELL_SPICE (cell schematics, space-separated),
#   FLOW_VERILOG (routed netlist with supplies), FLOW_TOP, FLOW_SETUP (kit netgen setup),
#   FLOW_REPORT (text report; netgen writes the JSON beside it).
foreach v {FLOW_LAYOUT FLOW_CELL_SPICE FLOW_VERILOG FLOW_TOP FLOW_SETUP FLOW_REPORT} {
  if {![info exists ::env($v)]} { puts "LVS_ERROR $v is not set"; exit 2 }
}
set top $::env(FLOW_TOP)
set c1 [readnet spice $::env(FLOW_LAYOUT)]
set c2 -1
foreach f $::env(FLOW_CELL_SPICE) {
  if {$c2 < 0} { set c2 [readnet spice $f] } else { readnet spice $f $c2 }
}
# The Verilog top goes into the same circuit set as the cell schematics.
readnet verilog $::env(FLOW_VERILOG) $c2
lvs "$c1 $top" "$c2 $top" $::env(FLOW_SETUP) $::env(FLOW_REPORT) -json
puts "LVS_NETGEN_DONE"
