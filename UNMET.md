# Not yet met

The one list of what the library does not meet yet. CI prints it on every
run. It lists every figure not reached and every cell of the specification
(cells/specification.toml) not built yet. Every row is judged by a check that
fails when the row is met, or when its figure is unmet and the row is missing:
the widths, INV_X1's figures, the specification's cells, the exhaustive proof
and the every-cell block by the figures check (tests/plan.d/90-figures.txt,
extract/figures.py), the route bench rows by bench/route.sh
(tests/plan.d/27-route-proof.txt). A row that no check judges fails the
figures check. No release is tagged while a row remains.

| figure | target | now |
|---|---|---|
| OAI21_X1 width 4 sites | <= 1.92 um (4 sites, its row bound; hs o21ai_1 is 2.40 um) | 2.40 um (5 sites, the hs width); reports/widths.md |
| route bench median wall time | < 0.5 s over the whole bench (the 4 central cells and the 3 proof cases), one core (bench/route.sh) | 2.44 to 3.23 s in two runs on a machine shared with other jobs (the middle of 7; in the first INV_X1 0.69, NAND2_X1 0.95, OAI21_X1 2.22, NAND3 2.44, AOI21_X1 2.77, AOI22 3.06, XOR2 12.0 s) |
| route bench maximum wall time | < 10 s for every cell of the whole bench, one core (bench/route.sh) | 12.0 to 16.5 s (XOR2 at 7 sites) in two runs on a machine shared with other jobs; 12.8 to 14.3 s alone in three more |
| cell INV_X2 (release 1) | cells/INV_X2.spice with every view and every per-cell check (logic cell, 1 input) | not in cells/ |
| cell INV_X4 (release 1) | cells/INV_X4.spice with every view and every per-cell check (logic cell, 1 input) | not in cells/ |
| cell BUF_X1 (release 1) | cells/BUF_X1.spice with every view and every per-cell check (logic cell, 1 input) | not in cells/ |
| cell NAND3_X1 (release 1) | cells/NAND3_X1.spice with every view and every per-cell check (logic cell, 3 inputs) | not in cells/ |
| cell NAND4_X1 (release 1) | cells/NAND4_X1.spice with every view and every per-cell check (logic cell, 4 inputs) | not in cells/ |
| cell NOR2_X1 (release 1) | cells/NOR2_X1.spice with every view and every per-cell check (logic cell, 2 inputs) | not in cells/ |
| cell NOR3_X1 (release 1) | cells/NOR3_X1.spice with every view and every per-cell check (logic cell, 3 inputs) | not in cells/ |
| cell AND2_X1 (release 1) | cells/AND2_X1.spice with every view and every per-cell check (logic cell, 2 inputs) | not in cells/ |
| cell OR2_X1 (release 1) | cells/OR2_X1.spice with every view and every per-cell check (logic cell, 2 inputs) | not in cells/ |
| cell AO21_X1 (release 1) | cells/AO21_X1.spice with every view and every per-cell check (logic cell, 3 inputs) | not in cells/ |
| cell AOI22_X1 (release 1) | cells/AOI22_X1.spice with every view and every per-cell check (logic cell, 4 inputs) | not in cells/ |
| cell AOI221_X1 (release 1) | cells/AOI221_X1.spice with every view and every per-cell check (logic cell, 5 inputs) | not in cells/ |
| cell AOI32_X1 (release 1) | cells/AOI32_X1.spice with every view and every per-cell check (logic cell, 5 inputs) | not in cells/ |
| cell AOI321_X1 (release 1) | cells/AOI321_X1.spice with every view and every per-cell check (logic cell, 6 inputs) | not in cells/ |
| cell OA21_X1 (release 1) | cells/OA21_X1.spice with every view and every per-cell check (logic cell, 3 inputs) | not in cells/ |
| cell OAI32_X1 (release 1) | cells/OAI32_X1.spice with every view and every per-cell check (logic cell, 5 inputs) | not in cells/ |
| cell XOR2_X1 (release 1) | cells/XOR2_X1.spice with every view and every per-cell check (logic cell, 2 inputs) | not in cells/ |
| cell XNOR2_X1 (release 1) | cells/XNOR2_X1.spice with every view and every per-cell check (logic cell, 2 inputs) | not in cells/ |
| cell DFF_X1 (release 2) | cells/DFF_X1.spice with every view and every per-cell check (positive-edge D flip-flop on a transmission-gate master-slave latch (D CLK), the base of the three below) | not in cells/ |
| cell SDFF_X1 (release 2) | cells/SDFF_X1.spice with every view and every per-cell check (mux-D scan flip-flop (D SI SE CLK)) | not in cells/ |
| cell EDFF_X1 (release 2) | cells/EDFF_X1.spice with every view and every per-cell check (enable flip-flop (D DE CLK)) | not in cells/ |
| cell SEDFF_X1 (release 2) | cells/SEDFF_X1.spice with every view and every per-cell check (scan-enable flip-flop (D DE SI SE CLK)) | not in cells/ |
| exhaustive diffusion-order proof of every release 1 logic cell of up to four inputs | each such cell of cells/specification.toml in cells/ and its schematic a case of crates/bract-route/tests/exhaustive.rs | INV_X1, AOI21_X1, OAI21_X1 held; NAND2_X1 held as a copy in tests/cases/place/, not cells/NAND2_X1.spice; 14 cells not in cells/ |
| routed block using every release 1 logic and tie cell | a routed, signed-off block whose netlist instantiates each (flow/spec.toml [block] verilog) | 18 of the 24 cells not in cells/; alu16 uses 4 of the 6 that are |
