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
| route bench median wall time | < 0.5 s over the whole bench (the 4 central cells, NAND3_X1, AOI22_X1 and the proof case XOR2), one core (bench/route.sh) | 2.54 s on a machine shared with other jobs (the middle of 7: INV_X1 0.74, NAND2_X1 1.00, OAI21_X1 2.39, NAND3_X1 2.54, AOI21_X1 2.89, AOI22_X1 3.48, XOR2 14.8 s); 2.44 to 3.23 s in two earlier runs, on proof netlists of NAND3 and AOI22 with the same devices |
| route bench maximum wall time | < 10 s for every cell of the whole bench, one core (bench/route.sh) | 12.0 to 16.5 s (XOR2 at 7 sites) in three runs on a machine shared with other jobs (14.8 s in the last); 12.8 to 14.3 s alone in three more |
| cell AO21_X1 (release 1) | cells/AO21_X1.spice with every view and every per-cell check (logic cell, 3 inputs) | AO21 (the specification's name; library cell AO21_X1): not in cells/ |
| cell AOI221_X1 (release 1) | cells/AOI221_X1.spice with every view and every per-cell check (logic cell, 5 inputs) | AOI221 (the specification's name; library cell AOI221_X1): not in cells/ |
| cell AOI32_X1 (release 1) | cells/AOI32_X1.spice with every view and every per-cell check (logic cell, 5 inputs) | AOI32 (the specification's name; library cell AOI32_X1): not in cells/ |
| cell AOI321_X1 (release 1) | cells/AOI321_X1.spice with every view and every per-cell check (logic cell, 6 inputs) | AOI321 (the specification's name; library cell AOI321_X1): not in cells/ |
| cell OA21_X1 (release 1) | cells/OA21_X1.spice with every view and every per-cell check (logic cell, 3 inputs) | OA21 (the specification's name; library cell OA21_X1): not in cells/ |
| cell OAI32_X1 (release 1) | cells/OAI32_X1.spice with every view and every per-cell check (logic cell, 5 inputs) | OAI32 (the specification's name; library cell OAI32_X1): not in cells/ |
| cell DFF_X1 (release 2) | cells/DFF_X1.spice with every view and every per-cell check (positive-edge D flip-flop on a transmission-gate master-slave latch (D CLK), the base of the three below) | DFF (the specification's name; library cell DFF_X1): not in cells/ |
| cell SDFF_X1 (release 2) | cells/SDFF_X1.spice with every view and every per-cell check (mux-D scan flip-flop (D SI SE CLK)) | SDFF (the specification's name; library cell SDFF_X1): not in cells/ |
| cell EDFF_X1 (release 2) | cells/EDFF_X1.spice with every view and every per-cell check (enable flip-flop (D DE CLK)) | EDFF (the specification's name; library cell EDFF_X1): not in cells/ |
| cell SEDFF_X1 (release 2) | cells/SEDFF_X1.spice with every view and every per-cell check (scan-enable flip-flop (D DE SI SE CLK)) | SEDFF (the specification's name; library cell SEDFF_X1): not in cells/ |
| exhaustive diffusion-order proof of every release 1 logic cell of up to four inputs | each such cell of cells/specification.toml in cells/ and proven: crates/bract-route/tests/exhaustive.rs takes every logic cell of cells/ with at most exhaustive_max_inputs inputs (cells/specification.toml) from its cells/<NAME>.spice | proven: INV_X1, INV_X2, INV_X4, BUF_X1, NAND2_X1, NAND3_X1, NAND4_X1, NOR2_X1, NOR3_X1, AND2_X1, OR2_X1, AOI21_X1, OAI21_X1, AOI22_X1, XOR2_X1, XNOR2_X1; not in cells/: AO21_X1, OA21_X1 |
| routed block using every release 1 logic and tie cell | a routed, signed-off block whose netlist instantiates each (the every-cell block, flow/spec.toml [blocks.crcchk]: its routed netlist build/flow_crcchk/crcchk_routed.v; its own gate flow/every_cell.py asks for every logic and tie cell of cells/) | 6 of the 24 cells not in cells/ (AO21_X1 AOI221_X1 AOI32_X1 AOI321_X1 OA21_X1 OAI32_X1); crcchk (tests/cases/block/crcchk.v, flow/synth.py --every-cell) instantiates all 18 logic and tie cells of cells/ in its synthesized netlist (16 logic, TIEHI_X1 TIELO_X1; its routed netlist not measured since XOR2_X1 and XNOR2_X1 came in); alu16 (every logic cell offered, ABC chooses) maps to 227 logic cells with them, under the block's 300 (flow/synth.py MIN_CELLS) |
