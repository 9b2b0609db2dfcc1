# signoff/: the checks every cell passes

`make -s signoff` runs them for `$(CELLS)` and `$(PHYS)`; `make damage` and `make xor` prove they
can fail. Each script prints its evidence and a marker, and exits non-zero on a bad count or a
missing marker (Magic, KLayout and netgen exit 0 on errors). All are kit-dependent: without
`$PDK_ROOT/sky130A` they stop with `nokit: ...` (signoff/nokit_test.sh checks that).

| script | input | marker | fails on |
|---|---|---|---|
| gds.sh MAGDIR OUTDIR LIB CELL... | .mag | `GDS_DONE n`, `GDSLIB_OK` | a cell not written or without shapes |
| run_magic.sh + arrays.tcl | .mag | `ARRAYS_DONE` | a cell without FIXED_BBOX, unequal heights |
| drc_magic.sh IN.gds\|IN.mag TOP [LOG] | any GDS + top cell | `DRC_COUNT n` | n > 0, no count, a missing/empty top |
| drc_klayout.sh IN.gds TOP REPORT.lyrdb (exactly these three) | any GDS + top cell | `KDRC_COUNT n` | an item, a report for another top, a run whose rule groups did not run |
| abut.sh MAGDIR OUT TAP "CELLS" "FILLS" (+ abut.tcl) | .mag | `ABUT_DONE`, then `DRC_COUNT`/`KDRC_COUNT` | a missing ordered pair or FN neighbour, a TAP gap > tap_distance, any DRC item in the mixed array (TAP, cells, fills; each beside its FN mirror; two rows sharing the rail). `abut_damage.sh`: li.3 = 0.16 in a template copy must fail it on li.3 |
| lvs.sh IN TOP SCHEMATIC OUTDIR | .mag or .gds | `LVS_RESULT clean` | see below |
| ties.sh ARRAYDIR OUTDIR N NFILL CELL... | arrays | `TIES_RESULT clean` | a logic cell whose VPB/VNB are not the VPWR/VGND nets |
| lef.py write / check / diff | GDS + schematic (check: + the Liberty files) | `LEF_RESULT good` | see below |
| xor.py --ours DIR CELL... --kit GDS... | GDS | `XOR_SUMMARY` | any cell equal to a kit cell, a cell's GDS missing |

The BLOCK area reuses `drc_magic.sh` and `drc_klayout.sh` on its merged GDS with its top cell.

**DRC.** Magic: `drc(full)` on the top cell *flattened*, so that faults inside subcells count
(hierarchical `drc list count` leaves them out) while the lone cells' latch-up faults vanish in
the arrays (TAP | C | TAP, and C x3 in two rows, the upper mirrored about X sharing VPWR, and the
fill array). KLayout: the kit's `sky130A_mr.drc` with feol/beol/offgrid/floating_met, two threads;
the deck only creates a report category for a rule it ran, so `lyrdb.py` requires sentinel rules
of each group (and the log's section lines): a run without options is refused.

**LVS.** Magic `extract all; ext2spice lvs` in the output folder (no `port renumber`: the
subckt keeps the layout's port numbers), netgen with the kit setup sourced by
`netgen_setup.tcl`, which sets W and L tolerance to 0 for every device class of the two
netlists (the kit allows 1 %, which would pass a width 5 nm off) and prints each class's
tolerance per circuit as netgen reads it back. Judged by `lvs_judge.py` from the JSON (device
or net count difference, badnets, badelements, properties, pins that differ or read "(no
matching pin)", a top cell never compared, a JSON missing or unreadable), from the setup's
report (every class w=0 l=0 on both circuits) and from the two netlists: the extracted port
order must equal the schematic's `.subckt` line (netgen matches pins by name, so two swapped
ports pass it, while a user connecting the cell by position would be wired wrong).

**LVS of a device-less cell** (TAP, FILLn). netgen skips such a cell ("Not checked") and drops
unconnected pins from both sides, so it cannot see a lost or shorted port. `lvs_phys.py` reads
both netlists: no elements on either side, and the extracted ports equal the schematic's, each
once (a short merges two ports, a lost label drops one). What a TAP is for, tying the nwell to
VPWR and the substrate to VGND, is checked where it acts: `lvs_ties.py` on the extracted arrays
(every logic cell's VPB is the VPWR net, VNB the VGND net, one VPWR and one VGND net; a lone
cell has them as separate pins, so only the taps can join them). The ports' order is judged too.

**LEF.** Written by `lef.py` from each cell's GDS: SITE bract_site (size from
tech/sky130_hs.toml), CLASS CORE / CORE WELLTAP / CORE SPACER, SYMMETRY X Y; signal pins = the
li1 under their label, VPWR/VGND = met1 rails, VPB nwell, VNB pwell; OBS = other li1/met1;
directions from the cell's declaration (`directions()`: the declared output OUTPUT, the other
signal pins INPUT, checked against the devices). The roles gate does not use that function: it
reads the pin directions and pg_pin types from the Liberty files (`--lib`, every corner, which
must agree) itself. The check: equal to
lib/bract.lef after the normalisation *comment lines dropped, line ends stripped* (the only
run-dependent line is `# source:` with the build path), every pin rect on its own shape in the
GDS, every signal pin with an access point (li1 x-track crossing a met1 y-track, an li.1 square
inside the pin), sizes in whole sites by one row.

**XOR.** diff/tap, poly, li1, met1 of each of our cells against every cell of
sky130_fd_sc_hd.gds and sky130_fd_sc_hs.gds, at the origin and from the lower-left corner; per
layer an area/bbox screen first (unequal area or bbox proves a non-empty XOR), the full XOR on
a layer that passes it; a cell is equal when all four layers are. Pairs unequal on one layer
only are printed (`XOR_NEAR`), and with `--report KITCELL` every layer's verdict against that cell.
`make xor-control`: a kit cell against the kit must be found equal, also when moved.
`make xor-damage`: copies of a kit cell changed on chosen layers (`damage.py xor`) get the
per-layer verdict they must (each layer alone, li1 by the XOR alone and by the area alone, all
but li1), the unchanged copy is found equal, and a missing GDS of ours fails.

**Damage** (`damage.sh CASE`, copies under build/signoff/damage, edits by Magic Tcl on a copied
.mag or text edits on a copied LEF/schematic; a bug planted in a script is a patch from
tests/cases/signoff/ applied to a copy of signoff/; each asserts the reason; the list is in the
script's header): li-space, no-contact, cut-output, lef-pin-off, tap-no-tie, fill-short,
kdrc-norules, magic-drc-no-count, lvs-{w,l}-{nfet,pfet}, lvs-setup-no-pfet, lvs-setup-nfet-kit,
lvs-json-deleted/-truncated, the LEF meaning and roles cases, the XOR verdict cases; gates
li-gap-pass/-fail (li.3 and li.3 - 5 nm in both tools), lef-coord, lef-pinname, lef-extra (fail),
lef-comment (pass).
