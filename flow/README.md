# flow/: the routed block

The block is alu16 (tests/cases/block/alu16.v: 16-bit add/subtract with carry and overflow,
signed/unsigned compare, parity, priority encoder; combinational), synthesized onto every
logic cell of the library (flow/synth.py, below; ABC chooses among them), placed and routed by OpenROAD on our cells, merged with the
real cell layouts and signed off. The same RTL on the kit's hs cells goes through the same
scripts for comparison (reports/block.md). `make block` runs every step of ours, `make
block-kit` the comparison, `make block-report` writes the report; the targets are listed at the
top of flow.mk.

| step | tool, script | judged by (marker) |
|---|---|---|
| spec | flow/spec.py: spec.toml -> build/flow/spec.tcl, one SDC per timing mode; every corner paired with the RC corner the pairing rule gives for its name (`RC_RULE`) | SPEC_ERROR / SPEC_OK |
| route | OpenROAD, flow/block.tcl: floorplan on `bract_site`, make_tracks from the template, tapcell at `tap_distance`, PDN (met1 follow-pins at `rail_width`, met4 straps), global placement without the IO pins, fanout repair (a net over the SDC's max_fanout gets its loads, grouped by x, behind pairs of the declared inverter), IO pins (`place_pins`), global placement again, detailed placement, fillers, global_connect again, global + detailed route, DEF + netlists | FLOW_ROUTE_DRVS (router) and the router's DRC report, FLOW_UNROUTED_COUNT, check_placement; flow/check_taps.py (LU_VIOLATIONS); FLOW_FANOUT lines |
| gds | Magic, flow/merge.tcl: our .mag cells loaded first, `lef read` kit tech LEF, `def read` | MERGE_OK; flow/check_gds.py: every cell in the block equal (XOR, labels) to its own .mag written alone (GDS_MISMATCH) |
| drc | signoff/drc_magic.sh (full, flattened), signoff/drc_klayout.sh (kit deck) | DRC_COUNT, KDRC_COUNT |
| lvs | Magic, flow/extract.tcl (`extract no all; extract do local`, `port renumber`); netgen, flow/lvs.tcl (cells/*.spice, then the routed Verilog into the same set) | signoff/lvs_judge.py on the JSON |
| sta | OpenROAD, flow/sta.tcl per Liberty corner: OpenRCX with the paired rules file, SPEF, SDC of the corner's mode, input activity for report_power; critical path (input to output port) and power; then, as the script's last commands, the print-back (STA_PRINTBACK first, write_sdc, the Liberty held, report_parasitic_annotation, the wire capacitance held) | STA_UNCONSTRAINED_COUNT, STA_LIMIT_VIOLATIONS and STA_LIMIT_SLACK, STA_WNS/WHS >= 0, STA_CRITICAL, report_power's Total |
| specback | flow/check_spec.py: the print-back taken after the last timing command, the rules file OpenRCX read, the SPEF against the capacitance the timer holds, the IFP/GPL log lines, the DEF tracks and rail widths, against spec.toml and the template; each corner's RC corner and rules file against the pairing rule; the held values read between STA_PRINTBACK and STA_DONE only; each corner's worst slack and critical-path delay against flow/timing.toml (0.5 % of the path, 1 ps floor) | SPEC_MISMATCH |
| gatesim, equiv | flow/gatesim.py, flow/equiv.py (below) on the routed netlist build/flow/alu16_routed.v | GATESIM_OK, EQUIV_OK |
| kit | flow/run.py kit: the hs netlist (build/synth/alu16_hs.v) with a LEF of the platform's site `unit`, the nearest hs cell of each of our logic cells, its tap and fills (build/flow_hs/hs_cells.lef), the kit tech LEF as for ours; block.tcl and sta.tcl as for ours at tt 1.80 V with the hs Liberty | as route and sta (no DRC, no LVS: comparison only) |
| report | flow/report.py -> reports/block.md; `--compare` checks every line above its run times | REPORT_OK / FAIL block-report ... stale |

Clock periods (flow/spec.toml, with the reasoning there): the 1.8 V mode's 10 ns covers the ss
1.60 V 100 C critical path (6.5 ns) and the IO delays (1 ns each) with 1.5 ns to spare; the
0.3 V mode's 400 us covers the tt 0.30 V path (270 us) and its IO delays (40 us each) with 50 us.
A rerun is deterministic (one thread, fixed seed); after a change of the cells, the flow or the
spec, `make block-timing-update` rewrites flow/timing.toml from the new run's STA logs and `make
block-report` rewrites reports/block.md from its logs.

Physical-only cells are found by their LEF class (CORE WELLTAP / CORE SPACER), never by name.
They carry no devices, so Magic extracts no instance of them; the LVS netlist is written
without them (`write_verilog -include_pwr_gnd -remove_cells`). Their wiring stays in the
layout: a tap that failed to tie a well would leave VPB/VNB apart from VPWR/VGND and fail LVS.

Damage cases: flow/damage.py (plan lines in tests/plan.d/50-block.txt). A damaged input (an
SDC, spec.tcl, a log) sits in a copy of the run (`run_copy()`: the run's files and a spec.tcl
naming the copy's SDC); a changed script is a patch in tests/cases/block/ (its first line says it
is a deliberate test bug) applied to a copy of flow/, whose run.py runs the scripts beside it.
run.py and sta.tcl take no fault option.

## The second block: crcchk, every cell (tests/plan.d/50-block.txt, `block crcchk ...`)

crcchk (tests/cases/block/crcchk.v: one byte step of a frame checker: CRC-16/CCITT, the ones'
complement checksum, the CRC against an expected word, the byte count against a limit, a flag
passed on, a constant identifier; combinational) is the block whose netlist holds every logic
cell of the library and the tie cells. Its spec section is flow/spec.toml `[blocks.crcchk]`
(top and files; every other table is the one both blocks take); `BRACT_BLOCK=crcchk make
block-...` runs any step above on it, in build/flow_crcchk and build/flow_hs_crcchk, against
its committed timing flow/timing_crcchk.toml (flow/flow.mk). How each cell gets there:

- ABC maps the RTL onto every logic cell, free to choose (as alu16);
- `synth.py --every-cell` (the section's `every_cell = true`): each cell ABC left unused that
  has the function and pins of a cell it used (another drive: INV_X2, INV_X4 of INV_X1) takes
  that cell's instance of the largest fanout, the larger cell the larger fanout (SYNTH_DRIVE);
  then each cell still unused replaces one cone of the netlist that computes its function (at
  most 4 cells whose inner outputs feed only the cone, as many inputs as the cell; SYNTH_COVER:
  an OR2_X1 for an INV_X1 over a NOR2_X1; failing that, a cone through cells read elsewhere
  too, which stay: an AND2_X1 for an INV_X1 over a NAND2_X1 that another cell reads). Today ABC
  itself chooses every one of the 22 logic cells but INV_X2 and INV_X4, which the drive step
  places, and BUF_X1 (last_out, below); no cover is needed;
- the constant outputs (id) through the tie cells (`hilomap`), the flag passed on (last_out =
  last) through the declared buffer (`insbuf`, after the purge: only port-to-port wires).

A cell of its own function that ABC does not choose stays out, and the gate says so: flow/every_cell.py
reads the library's list (scripts/cells.py, logic and tie cells) and asks the routed netlist for
each (`make block-every-cell`: EVERY_CELL_OK / EVERY_CELL_MISSING, EVERY_CELL_FOREIGN). The
equivalence (flow/equiv.py) proves the mapped and the routed netlist against the RTL.

Tie cells in the flow (both blocks; alu16 has none): the merged GDS loads and compares them,
LVS reads their schematics (FLOW_TIES, the Makefile's TIES). An output a tie cell drives has no
timing path: sta.tcl names it STA_CONSTANT when its one driver is a declared tie cell
(FLOW_TIE_CELLS; the kit run: their hs cell, conb_1) and counts any other output without a path;
check_spec.py takes the tie-cell outputs with the timed ones. flow/gatesim.py compares such a bit
on every vector but does not ask it to take both values (GATESIM_CONSTANT).

## Synthesis (tests/plan.d/48-synth.txt)

| step | tool, script | judged by (marker) |
|---|---|---|
| synth | Yosys + ABC (`&nf`, Yosys's own mapping for a Liberty), flow/synth.py with flow/synth.ys, flow/synth.abc: tests/cases/block/alu16.v onto every logic cell of the library (`scripts/cells.py list logic`; `--target ours`, build/synth/alu16.v) or the nearest hs cell of each (`*@ kit`; `--target hs`, build/synth/alu16_hs.v); every other Liberty cell dont_use; constants through the declared tie cells (Yosys `hilomap`), refused while there are none | SYNTH_CELLS (count line, also build/synth/*.cells), SYNTH_CELL / ASSIGN / CONST / PIN / DRIVER / COUNT, SYNTH_OK |
| equiv | Yosys miter + SAT, flow/equiv.py: a netlist (mapped or routed) against the RTL, cells from the Liberty functions, every output bit | EQUIV_OK / EQUIV_FAIL (bits, counterexample), EQUIV_CELL, EQUIV_PORTS |
| gatesim | Icarus, flow/gatesim.py: a netlist (default build/flow/alu16_routed.v) with lib/bract.v against the RTL, 2000 fixed-seed vectors | GATESIM_OK / GATESIM_MISMATCH, GATESIM_COUNT, GATESIM_COVERAGE (GATESIM_CONSTANT: a tie cell's output), GATESIM_PORTS |

Damage cases: flow/synth_damage.py (synth, equiv, gatesim).
