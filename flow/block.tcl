# Place and route the block: netlist to routed DEF, on our cells.
# openroad -no_init -exit flow/block.tcl, with the environment:
#   FLOW_TECH_TCL  build/tech.tcl (template values)   FLOW_SPEC_TCL  build/flow/spec.tcl
#   FLOW_TLEF      kit tech LEF                        FLOW_LEF       our cell LEF (SITE bract_site)
#   FLOW_OUT       output folder                       FLOW_VERILOG   (optional) netlist instead of the spec's
# Prints marker lines (FLOW_...) that flow/check_route.py judges; never
# trusts the exit code alone.
foreach v {FLOW_TECH_TCL FLOW_SPEC_TCL FLOW_TLEF FLOW_LEF FLOW_OUT} {
  if {![info exists ::env($v)]} { puts "FLOW_ERROR $v is not set"; exit 2 }
}
source $::env(FLOW_TECH_TCL)
source $::env(FLOW_SPEC_TCL)
set out $::env(FLOW_OUT)
set top $spec(block.top)
set vlog $spec(block.verilog)
if {[info exists ::env(FLOW_VERILOG)]} { set vlog $::env(FLOW_VERILOG) }

# Template keys this script needs; stop with their names if one is missing.
set need {site_name row rail_width tap_distance li_x_pitch li_x_offset m1_pitch m1_offset
          m2_pitch m2_offset m3_pitch m3_offset m4_pitch m4_offset m5_pitch m5_offset}
foreach k $need {
  if {![info exists tech(template.$k)]} { puts "FLOW_ERROR template.$k missing from $::env(FLOW_TECH_TCL)"; exit 2 }
}
proc T {k} { return $::tech(template.$k) }

set_thread_count $spec(route.threads)
read_lef $::env(FLOW_TLEF)
read_lef $::env(FLOW_LEF)
read_verilog $vlog
link_design $top

# ---- floorplan on our site, tracks per the template -------------------------
initialize_floorplan -utilization $spec(floorplan.utilization) \
  -aspect_ratio $spec(floorplan.aspect_ratio) \
  -core_space $spec(floorplan.core_margin) -site [T site_name]
# li1: vertical tracks on the pin grid, horizontal on the met1 grid.
make_tracks li1  -x_offset [T li_x_offset] -x_pitch [T li_x_pitch] -y_offset [T m1_offset] -y_pitch [T m1_pitch]
make_tracks met1 -x_offset [T m1_offset] -x_pitch [T m1_pitch] -y_offset [T m1_offset] -y_pitch [T m1_pitch]
foreach l {2 3 4 5} {
  make_tracks met$l -x_offset [T m${l}_offset] -x_pitch [T m${l}_pitch] -y_offset [T m${l}_offset] -y_pitch [T m${l}_pitch]
}
place_pins -hor_layers $spec(route.io_hor_layer) -ver_layers $spec(route.io_ver_layer)

# ---- physical-only cells, by their LEF class (CORE WELLTAP / CORE SPACER) --
set taps {}; set fills {}
foreach lib [[ord::get_db] getLibs] {
  foreach m [$lib getMasters] {
    switch -- [$m getType] {
      CORE_WELLTAP { lappend taps [$m getName] }
      CORE_SPACER  { lappend fills [$m getName] }
    }
  }
}
if {[llength $taps] != 1 || [llength $fills] == 0} {
  puts "FLOW_ERROR expected one WELLTAP and some SPACER masters in $::env(FLOW_LEF): taps {$taps} fills {$fills}"
  exit 2
}
set phys [lsort [concat $taps $fills]]

# ---- taps: the template's distance (latch-up) ------------------------------
tapcell -distance [T tap_distance] -tapcell_master [lindex $taps 0] -tap_prefix TAP_

# ---- power: supplies by pin name, met1 follow-pins + straps ----------------
set pwr $spec(block.power_net)
set gnd $spec(block.ground_net)
proc connect_supplies {} {
  global pwr gnd
  add_global_connection -net $pwr -inst_pattern {.*} -pin_pattern {^VPWR$} -power
  add_global_connection -net $pwr -inst_pattern {.*} -pin_pattern {^VPB$}
  add_global_connection -net $gnd -inst_pattern {.*} -pin_pattern {^VGND$} -ground
  add_global_connection -net $gnd -inst_pattern {.*} -pin_pattern {^VNB$}
  global_connect
}
connect_supplies
set_voltage_domain -name CORE -power $pwr -ground $gnd
define_pdn_grid -name grid -voltage_domains CORE -pins $spec(pdn.pin_layer)
add_pdn_stripe -grid grid -layer met1 -width [T rail_width] -followpins
add_pdn_stripe -grid grid -layer $spec(pdn.strap_layer) -width $spec(pdn.strap_width) \
  -pitch $spec(pdn.strap_pitch) -offset $spec(pdn.strap_offset)
add_pdn_connect -grid grid -layers [list met1 $spec(pdn.strap_layer)]
pdngen

# ---- placement --------------------------------------------------------------
global_placement -density $spec(place.density) -skip_io
detailed_placement
optimize_mirroring
filler_placement $fills
connect_supplies
check_placement -verbose
puts "FLOW_PLACEMENT_OK"

# ---- routing ----------------------------------------------------------------
set_routing_layers -signal $spec(route.min_layer)-$spec(route.max_layer)
global_route -verbose
detailed_route -output_drc $out/route_drc.rpt -or_seed $spec(place.seed) \
  -droute_end_iter $spec(route.end_iter) -verbose 1
# The violation count after the last iteration, from the router itself.
set drt_count [detailed_route_num_drvs]
puts "FLOW_ROUTE_DRVS $drt_count"

# ---- figures and outputs ----------------------------------------------------
set block [ord::get_db_block]
set n_logic 0; set n_tap 0; set n_fill 0; set a_logic 0.0
# utilization = logic cell area / core area (taps and fillers excluded)
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  set name [$m getName]
  set a [expr {double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
  if {[lsearch -exact $taps $name] >= 0} {
    incr n_tap
  } elseif {[lsearch -exact $fills $name] >= 0} {
    incr n_fill
  } else {
    incr n_logic; set a_logic [expr {$a_logic + $a}]
  }
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set die [$block getDieArea]
puts [format "FLOW_FIGURES logic=%d taps=%d fillers=%d die=%.2fx%.2f core_area=%.2f logic_area=%.2f utilization=%.3f" \
  $n_logic $n_tap $n_fill [expr {double([$die dx])/$dbu}] [expr {double([$die dy])/$dbu}] \
  $core_area $a_logic [expr {$a_logic / $core_area}]]
set n_unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] ne "SIGNAL"} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr n_unrouted; puts "FLOW_UNROUTED [$net getName]" }
}
puts "FLOW_UNROUTED_COUNT $n_unrouted"
write_def $out/$top.def
# Netlists: the routed netlist (all instances) and the LVS reference, with
# supply pins and without the physical-only cells (LEF CLASS CORE WELLTAP /
# SPACER): they hold no devices, so Magic extracts no instance of them.
puts "FLOW_PHYSICAL_CELLS [lsort $phys]"
write_verilog $out/${top}_routed.v
write_verilog -include_pwr_gnd -remove_cells $phys $out/${top}_lvs.v
puts "FLOW_DONE"
