# Static timing of the routed block at one Liberty corner, with parasitics
# extracted by OpenRCX with the RC corner the spec pairs with it.
# openroad -no_init -exit flow/sta.tcl, with the environment:
#   FLOW_SPEC_TCL  build/flow/spec.tcl        FLOW_CORNER  Liberty corner name
#   FLOW_TLEF FLOW_LEF (tech and cell LEF)    FLOW_DEF     routed DEF
#   FLOW_LIB       Liberty file of the corner FLOW_OUT     output folder (SPEF, print-back SDC)
# The SDC is the one spec.tcl names for the corner's mode.
# Markers: STA_CORNER, STA_RCX, STA_SDC, STA_ENDPOINT, STA_UNCONSTRAINED, STA_LIMIT_VIOLATIONS,
# STA_LIMIT_SLACK, STA_WNS, STA_WHS, STA_CRITICAL, STA_POWER_ACTIVITY, then the print-back
# (STA_PRINTBACK, STA_HELD_*, report_parasitic_annotation, the SDC written back) and STA_DONE. flow/run.py (step sta) judges them,
# flow/check_spec.py the print-back.
foreach v {FLOW_SPEC_TCL FLOW_CORNER FLOW_TLEF FLOW_LEF FLOW_DEF FLOW_LIB FLOW_OUT} {
  if {![info exists ::env($v)]} { puts "STA_ERROR $v is not set"; exit 2 }
}
source $::env(FLOW_SPEC_TCL)
set corner $::env(FLOW_CORNER)
if {![info exists spec(corner.$corner.rc)]} { puts "STA_ERROR corner $corner is not in the spec"; exit 2 }
set out $::env(FLOW_OUT)
set top $spec(block.top)
set rc $spec(corner.$corner.rc)
set rcfile $spec(corner.$corner.rcfile)
set mode $spec(corner.$corner.mode)
set sdc $spec(mode.$mode.sdc)

read_lef $::env(FLOW_TLEF)
read_lef $::env(FLOW_LEF)
read_liberty $::env(FLOW_LIB)
read_def $::env(FLOW_DEF)
puts "STA_CORNER $corner lib=$::env(FLOW_LIB) rc=$rc mode=$mode"

# ---- parasitics: OpenRCX with the paired rules file --------------------------
define_process_corner -ext_model_index 0 $rc
extract_parasitics -ext_model_file $rcfile
set spef $out/${top}__$corner.spef
write_spef $spef
puts "STA_RCX $rcfile -> $spef"
read_spef $spef

# ---- constraints -------------------------------------------------------------
read_sdc $sdc
puts "STA_SDC $sdc"
# Switching activity for report_power: every input toggles `input_activity` times per
# period of the mode's clock (the virtual clock) with duty 0.5; OpenSTA propagates it.
set_power_activity -input -activity $spec(power.input_activity) -duty 0.5
puts "STA_POWER_ACTIVITY input $spec(power.input_activity) per clock period"

# ---- every endpoint must carry a constrained path ----------------------------
# Worst setup (max) and hold (min) slack over the output endpoints; an output
# with no path, or an unconstrained one, is counted and reported.
set n_unc 0
set wns 1e30
set whs 1e30
foreach p [get_ports -quiet [all_outputs]] {
  set name [get_full_name $p]
  foreach delay {max min} {
    set path [find_timing_paths -to $p -path_delay $delay -group_path_count 1]
    if {[llength $path] == 0} {
      # An output driven by a tie cell (FLOW_TIE_CELLS: the declared tie cells, their
      # constant as the Liberty function, no arc) holds a constant: no path can end there.
      # Its one driver must be such a cell; anything else is counted.
      set drv {}
      foreach pin [get_pins -quiet -of_objects [get_nets -quiet $name]] {
        if {[get_property $pin direction] eq "output"} {
          lappend drv [get_property [get_cells -of_objects $pin] ref_name]
        }
      }
      if {[llength $drv] == 1 && [info exists ::env(FLOW_TIE_CELLS)]
          && [lsearch -exact $::env(FLOW_TIE_CELLS) [lindex $drv 0]] >= 0} {
        puts "STA_CONSTANT $name $delay (driven by the tie cell [lindex $drv 0]: a constant, no path)"
        continue
      }
      puts "STA_UNCONSTRAINED $name $delay (no timing path ends here; drivers: $drv)"; incr n_unc; continue
    }
    set s [get_property [lindex $path 0] slack]
    if {$s eq "" || ![string is double -strict $s] || abs($s) > 1e29} {
      puts "STA_UNCONSTRAINED $name $delay (slack $s)"; incr n_unc; continue
    }
    set sp [get_full_name [get_property [lindex $path 0] startpoint]]
    puts "STA_ENDPOINT $name $delay from $sp slack [format %.4f $s]"
    if {$delay eq "max" && $s < $wns} { set wns $s }
    if {$delay eq "min" && $s < $whs} { set whs $s }
  }
}
# Inputs that start no path (floating or dead logic) count as well.
foreach p [get_ports -quiet [all_inputs]] {
  set name [get_full_name $p]
  if {[lsearch -exact [list $spec(block.power_net) $spec(block.ground_net)] $name] >= 0} continue
  set path [find_timing_paths -from $p -path_delay max -group_path_count 1]
  if {[llength $path] == 0} { puts "STA_UNCONSTRAINED $name (no timing path starts here)"; incr n_unc }
}
puts "STA_UNCONSTRAINED_COUNT $n_unc"

# ---- design limits from the SDC (max transition, capacitance, fanout) ---------
# (report_check_types first: it sets up the limit checks the counters read; 6 digits, so
# that the worst slew can be read back for the limit's edge cases in flow/damage.py.)
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 6
set n_lim [sta::max_slew_violation_count]
incr n_lim [sta::max_capacitance_violation_count]
incr n_lim [sta::max_fanout_violation_count]
puts "STA_LIMIT_VIOLATIONS $n_lim"
# The counters can miss a violation the worst-slack check sees (measured on this block:
# set_max_capacitance 0.0095 pF with c0_s7/Y at 0.010049 pF gave a count of 0 and an empty
# -violators list, while the worst max capacitance slack was -0.000549). So the worst slack
# of each limit is printed as well, and flow/run.py fails on a negative one.
foreach k {slew capacitance fanout} {
  puts "STA_LIMIT_SLACK max_$k [format %.6g [sta::max_${k}_check_slack]]"
}
report_units
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -digits 4
puts "STA_WNS [format %.4f $wns]"
puts "STA_WHS [format %.4f $whs]"
# The critical path: the worst setup path, its delay from the input port to the output
# port (arrival at the end less arrival at the start, i.e. without the IO delays; the late
# derate of the SDC included), and its cell count.
set cp [find_timing_paths -path_delay max -group_path_count 1]
if {[llength $cp] == 1} {
  set pts [get_property $cp points]
  set a0 [get_property [lindex $pts 0] arrival]
  set a1 [get_property [lindex $pts end] arrival]
  set cells {}
  foreach q $pts {
    set pin [get_property $q pin]
    if {![get_property $pin is_port]} { lappend cells [get_full_name [get_cells -of_objects $pin]] }
  }
  puts "STA_CRITICAL [format %.4f [expr {$a1 - $a0}]] from [get_full_name [get_property [lindex $pts 0] pin]] to [get_full_name [get_property [lindex $pts end] pin]] cells [llength [lsort -unique $cells]]"
}
report_power -digits 6

# ---- print-back: the last commands -------------------------------------------------
# What the timer holds after every command above (check_spec.py compares it with the spec):
# the constraints (write_sdc: clock, IO delays, transitions, loads, derates, limits), the
# Liberty library its cells come from, and the parasitics (annotated drivers; the wire
# capacitance summed over the nets, against the SPEF that OpenRCX wrote with the paired
# rules file). Nothing may follow it but STA_DONE. check_spec.py reads the held values only
# between STA_PRINTBACK and STA_DONE.
puts "STA_PRINTBACK $corner"
foreach lib [get_libs *] { puts "STA_HELD_LIB [get_full_name $lib] [get_property $lib filename]" }
report_parasitic_annotation
# (the capacitance the timer holds per net, as report_net reads it; farads)
array set nokeys {}
set scene [sta::parse_scene_or_default nokeys]
set cw 0.0
set nn 0
foreach n [get_nets *] {
  set c [$n wire_capacitance $scene max]
  if {$c > 0} { set cw [expr {$cw + $c}]; incr nn }
}
puts "STA_HELD_WIRECAP [format %.8g [expr {$cw * 1e12}]] pF over $nn nets"
write_sdc -no_timestamp -digits 6 $out/${top}__$corner.readback.sdc
puts "STA_DONE $corner"
