# Place and route the block: netlist to routed DEF, on our cells.
# openroad -no_init -exit flow/block.tcl, with the environment:
#   FLOW_TECH_TCL  build/tech.tcl (template values)   FLOW_SPEC_TCL  build/flow/spec.tcl
#   FLOW_TLEF      kit tech LEF                        FLOW_LEF       our cell LEF (SITE bract_site)
#   FLOW_OUT       output folder                       FLOW_VERILOG   (optional) netlist instead of the spec's
#   FLOW_INVERTER  the inverter for the fanout repair: cell, input pin, output pin
#   FLOW_SITE      (optional) placement site instead of the template's site_name (the kit run:
#                  the hs cells sit on the kit's site `unit`, 0.48 x 3.33 as ours)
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
set site [T site_name]
if {[info exists ::env(FLOW_SITE)]} { set site $::env(FLOW_SITE) }

set_thread_count $spec(route.threads)
read_lef $::env(FLOW_TLEF)
read_lef $::env(FLOW_LEF)
read_verilog $vlog
link_design $top

# ---- floorplan on our site, tracks per the template -------------------------
initialize_floorplan -utilization $spec(floorplan.utilization) \
  -aspect_ratio $spec(floorplan.aspect_ratio) \
  -core_space $spec(floorplan.core_margin) -site $site
# li1: vertical tracks on the pin grid, horizontal on the met1 grid.
make_tracks li1  -x_offset [T li_x_offset] -x_pitch [T li_x_pitch] -y_offset [T m1_offset] -y_pitch [T m1_pitch]
make_tracks met1 -x_offset [T m1_offset] -x_pitch [T m1_pitch] -y_offset [T m1_offset] -y_pitch [T m1_pitch]
foreach l {2 3 4 5} {
  make_tracks met$l -x_offset [T m${l}_offset] -x_pitch [T m${l}_pitch] -y_offset [T m${l}_offset] -y_pitch [T m${l}_pitch]
}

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
# The IO pins go where a first placement (without them) pulls their nets, then the cells
# are placed again with the pins (as ORFS does: placing the pins first, at random, doubled
# the wirelength of a 420-cell block).
global_placement -density $spec(place.density) -skip_io

# ---- fanout repair: inverter pairs ------------------------------------------------
# A net that drives more cell inputs than the SDC's max_fanout (an input such as `sub`
# feeding every bit of the adder) gets its loads split, by their x in the first placement,
# into groups of at most max_fanout; each group hangs on a pair of inverters (the library's
# declared inverter, FLOW_INVERTER; two inversions keep the function, which LVS and the
# gate-level simulation of the routed netlist against the RTL check). One level: a net whose groups
# would again exceed the limit stops the flow.
proc repair_fanout {limit inv pin_in pin_out} {
  set block [ord::get_db_block]
  set master [[ord::get_db] findMaster $inv]
  if {$master eq "NULL"} { puts "FLOW_ERROR inverter $inv is not in the LEF"; exit 2 }
  set nets {}
  foreach net [$block getNets] {
    if {[$net getSigType] eq "SIGNAL"} { lappend nets [list [$net getName] $net] }
  }
  set n_nets 0; set n_pairs 0
  foreach pair [lsort -index 0 $nets] {
    set net [lindex $pair 1]
    set loads {}
    foreach it [$net getITerms] {
      if {[$it isInputSignal]} {
        set b [[$it getInst] getBBox]
        lappend loads [list [expr {([$b xMin] + [$b xMax]) / 2}] [expr {([$b yMin] + [$b yMax]) / 2}] \
                             [[$it getInst] getName]/[[$it getMTerm] getName] $it]
      }
    }
    set n_ports 0
    foreach bt [$net getBTerms] { if {[$bt getIoType] eq "OUTPUT"} { incr n_ports } }
    if {[llength $loads] + $n_ports <= $limit} continue
    set loads [lsort -integer -index 0 [lsort -integer -index 1 [lsort -index 2 $loads]]]
    set k [expr {([llength $loads] + $limit - 1) / $limit}]
    if {$k + $n_ports > $limit} {
      puts "FLOW_ERROR net [$net getName]: [llength $loads] loads need more than one level of inverter pairs"
      exit 2
    }
    set per [expr {([llength $loads] + $k - 1) / $k}]
    for {set g 0} {$g < $k} {incr g} {
      set tag "fanout[incr n_pairs]"
      set mid [odb::dbNet_create $block ${tag}_m]
      set outn [odb::dbNet_create $block ${tag}_o]
      set i1 [odb::dbInst_create $block $master ${tag}_i1]
      set i2 [odb::dbInst_create $block $master ${tag}_i2]
      [$i1 findITerm $pin_in] connect $net
      [$i1 findITerm $pin_out] connect $mid
      [$i2 findITerm $pin_in] connect $mid
      [$i2 findITerm $pin_out] connect $outn
      foreach l [lrange $loads [expr {$g * $per}] [expr {($g + 1) * $per - 1}]] {
        set it [lindex $l 3]
        $it disconnect
        $it connect $outn
      }
    }
    incr n_nets
    puts "FLOW_FANOUT [$net getName] [expr {[llength $loads] + $n_ports}] -> $k inverter pair(s) of at most $per"
  }
  puts "FLOW_FANOUT_REPAIRED nets=$n_nets inverter_pairs=$n_pairs"
}
if {![info exists ::env(FLOW_INVERTER)] || [llength $::env(FLOW_INVERTER)] != 3} {
  puts "FLOW_ERROR FLOW_INVERTER (cell, input pin, output pin) is not set"; exit 2
}
repair_fanout $spec(sdc.max_fanout) {*}$::env(FLOW_INVERTER)
connect_supplies

place_pins -hor_layers $spec(route.io_hor_layer) -ver_layers $spec(route.io_ver_layer)
global_placement -density $spec(place.density)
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
