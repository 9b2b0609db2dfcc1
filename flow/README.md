# flow/: the routed block

A block of our own (tests/cases/block/chains.v: 8 chains of 8 INV_X1, `in[c]` to `out[c]`)
placed and routed by OpenROAD on our cells, merged with the real cell layouts and signed off.
`make block` runs every step; the targets are listed at the top of flow.mk.

| step | tool, script | judged by (marker) |
|---|---|---|
| spec | flow/spec.py: spec.toml -> build/flow/spec.tcl, one SDC per timing mode | SPEC_ERROR / SPEC_OK |
| route | OpenROAD, flow/block.tcl: floorplan on `bract_site`, make_tracks from the template, tapcell at `tap_distance`, PDN (met1 follow-pins at `rail_width`, met4 straps), global + detailed placement, fillers, global_connect again, global + detailed route, DEF + netlists | FLOW_ROUTE_DRVS (router) and the router's DRC report, FLOW_UNROUTED_COUNT, check_placement; flow/check_taps.py (LU_VIOLATIONS) |
| gds | Magic, flow/merge.tcl: our .mag cells loaded first, `lef read` kit tech LEF, `def read` | MERGE_OK; flow/check_gds.py: every cell in the block equal (XOR, labels) to its own .mag written alone (GDS_MISMATCH) |
| drc | signoff/drc_magic.sh (full, flattened), signoff/drc_klayout.sh (kit deck) | DRC_COUNT, KDRC_COUNT |
| lvs | Magic, flow/extract.tcl (`extract no all; extract do local`, `port renumber`); netgen, flow/lvs.tcl (cells/*.spice, then the routed Verilog into the same set) | signoff/lvs_judge.py on the JSON |
| sta | OpenROAD, flow/sta.tcl per Liberty corner: OpenRCX with the paired rules file, SPEF, SDC of the corner's mode | STA_UNCONSTRAINED_COUNT, STA_LIMIT_VIOLATIONS, STA_WNS/WHS >= 0 |
| specback | flow/check_spec.py: the timer's write_sdc print-back, the rules file OpenRCX read, the IFP/GPL log lines, the DEF tracks and rail widths, against spec.toml and the template | SPEC_MISMATCH |

Physical-only cells are found by their LEF class (CORE WELLTAP / CORE SPACER), never by name.
They carry no devices, so Magic extracts no instance of them; the LVS netlist is written
without them (`write_verilog -include_pwr_gnd -remove_cells`). Their wiring stays in the
layout: a tap that failed to tie a well would leave VPB/VNB apart from VPWR/VGND and fail LVS.

Damage cases: flow/damage.py (plan lines in tests/plan.d/50-block.txt).
