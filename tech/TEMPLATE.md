# The Bract row template

`sky130_hs.toml` holds every number; this note says what the layout choices
mean. Lengths in um. The code derives everything not written in the toml
(crate `bract-plan`, `Geom`), so a number here is an explanation, not a source.

## The row (y from the VGND rail centre)

```
 3.33  ─ VPWR: met1 rail 0.48 wide, li1 band 0.17, mcon on every li1 x track ─
 3.095   P diffusion top (fingers hang down, at most p_w_max = 1.12)
 1.975   lowest P diffusion edge (widest finger)
 1.85    implant_y: PSDM above, NSDM below (full-width MASKHINTS bands)
 1.62    channel 1 ─ li1 channels / poly contacts, li.1 + li.3 = 0.34 apart
 1.5     nwell_y: nwell above (reaching 0.18 past both side edges), pwell and LVTN below
 1.28    channel 0 ─
 0.975   highest N diffusion edge (widest finger, n_w_max = 0.74)
 0.235   N diffusion bottom (fingers stand up)
 0     ─ VGND: met1 rail, li1 band, mcon on every li1 x track ─
```

- **Diffusion 0.235 from the rail** (poly.8 endcap 0.13 + poly.2/2): mirrored
  rows keep poly.2. A contact column starts 0.335 from the rail (li1 band
  half-width 0.085 + li.3 + li.5), so its li1 clears the rail band.
- **Rail li1 band and mcons on the global track grid** (x = 0.24 + 0.48 k):
  mcons of abutting rows coincide exactly, in any orientation, so mcon.2
  holds across every abutment.
- **Channels** (the band levels) are derived: clear of the widest fingers by
  li.3 from contact li1 (N side) and by licon.9 + psd.5a from PSDM/P
  diffusion (P side).
- **nwell_y = 1.5**: N diffusion 0.525 outside (difftap.9 0.34), P diffusion
  0.475 inside (difftap.8 0.18); the LVTN band [0, 1.5] encloses N gates
  (lvtn.4b) and stays lvtn.3a from P gates. The nwell reaches 0.18 past
  each side edge: the larger of max(difftap.8, difftap.10) − difftap.3/2
  (0.045, enclosure at a row end) and (nwell.1 − site)/2 (0.18, a lone
  one-site cell keeps nwell.1); neighbours' nwells overlap.
- **implant_y = 1.85** = lowest P edge − psd.5a; the top channel's poly
  contact keeps licon.9 below it.
- **Implants as full-width bands** (`MASKHINTS_NSDM/PSDM/LVTN/NPC`): Magic's
  own generated implants leave gaps between abutting cells that the KLayout
  deck flags; bands that run to the cell edge merge with the neighbour. The
  NPC band covers every channel (licon.4 keeps it 0.09 from diffusion
  contacts). Magic prints "Mask-hint property number of values is not
  divisible by four" on reading any MASKHINTS (kit cells too); the values are
  read correctly.
- **x margins**: diffusion 0.135 from a side edge (difftap.3/2), poly 0.105
  (poly.2/2), non-rail li1 0.085 (li.3/2); a poly contact moves in from its
  track (x 0.25 on track 0) to keep its li1 pad there.
- **Boundary**: `FIXED_BBOX` = (0, 0, width, 3.33). Magic writes it as
  prBoundary 235/4 (`gds.boundary_magic`; the kit's cells carry 236/0,
  `gds.boundary_kit`), and, in a cell with `scpmos` P gates, as areaid.sc
  (81/4, `gds.areaid_sc`), which gives the P gates the standard-cell
  contact-to-gate spacing licon.11a.
- **GDS layers**: the `[gds]` table holds every layer/datatype pair a check
  reads (the kit's layer map); Python asks `bractkit.gds_layer("li1")`, Tcl
  reads `tech(gds.li1)`.

## Devices

pFETs are painted as `scpmos` (pfet_01v8 with areaid.sc), nFETs as `nmoslvt`
(nfet_01v8_lvt; no standard-cell LVT type exists, so N keeps licon.11 0.055).
Gate ↔ contact centre 0.215 (N) / 0.21 (P); contacted poly pitch 0.43,
uncontacted 0.36; one contacted transistor is 0.68 across, so an inverter is
0.95 → 2 sites (all at the minimum gate length).

**Gate lengths** (`device.l_allowed = [0.15, 0.16, 0.25, 0.35]`): a
netlist's `l=` must be one of these, on either device; the first is the
minimum (poly.1a) and the default (`Tech::l_nm`, Tcl `tech(device.l)`; the
whole list is `tech(device.l_allowed)`). 0.16 (P) and 0.25 / 0.35 (N, 0.35 in
series stacks) are the 0.3 V sizing's lengths (TOOL-NOTES "Longer N gates
are stronger at 0.3 V"). The kit's model bins cover all four for both
devices at every corner (0.15-0.18 and 0.25-0.5 bins; 0.25 is a bin's lower
edge).

## The routing grid (crate `bract-route`)

- **y levels** (`Geom::levels`): the diffusion cut lattice of each row
  (licon.1 + licon.2 = 0.34 apart, starting as near its rail as
  `cut_from_rail` and licon.5c allow: N 0.42, 0.76; P 2.23, 2.57, 2.91) and
  the band levels between the rows (the channels, 1.28 and 1.62, where poly
  contacts keep licon.14, licon.9 and poly.4). The pitch equals li.1 + li.3,
  so li1 runs along every level, over the diffusion too.
- **x lines**: every gate column, every diffusion contact column, every li1
  pin track (0.24 + 0.48 k); at the row bound's width also a line midway in
  every gap between those wider than li.1 + li.3/5 (0.204): li1 there passes
  between two poly contacts or leaves a contact column sideways (AOI21_X1
  needs one to fit 4 sites). Wider cells have room without them, and they
  double the grid (XOR2 routed in minutes with them at every width).
- **Elements**: nodes, edges between neighbouring nodes, one cut per cut
  level of a contact (its li1 pad li.5 long along x or y; a contact uses only
  the cuts it needs, so other nets pass over the diffusion beside it), a poly
  contact per gate at any band level within 0.72 of its stripe (poly pad
  licon.8a long along x or y, a poly bar to each part of the stripe), a rail
  tie from the top (bottom) level to the VPWR (VGND) li1 band.
- **Poly jogs**: a gate's P part may sit up to `jog_max` (0.24, half a site)
  from its N part; the two rise from their endcaps to the gate's poly
  contact, whose bar joins them, so the band poly of a jogged gate (and of a
  gate with one finger) is part of its poly contact. A transmission-gate
  column is two one-finger gates at one x, each with its own contact; the
  plan and its checks take it, but the router does not route one yet. At
  the two band levels (0.34 apart) a contact's poly pad keeps only 0.19 from
  the other gate's riser, so each pad must sit poly.2 clear of the column
  sideways (about 0.45 off it), where the diffusion nets cross the band:
  a TGINV (a gate of 0.42 um fingers, then an inverter) routed no placement
  with the column shared at 4 to 6 sites, even with the bar of a one-finger
  gate drawn along the pad's outer edge. The way on is poly contacts at
  the row levels beside narrow fingers (the TG devices of a flip-flop are
  0.42 um, which leaves the band 2.0 um tall), with their own NPC.
- **Connectivity** (`model.rs`): each net is a union of paths from its
  root (a supply net's rail, whose ties make each path short; another
  net's first terminal) to each other terminal and to its pin, each path a
  set of links with degree one at its ends and zero or two elsewhere ("at
  most two" as one clause per three links: z3's own cardinality constraint
  propagated less, and the hardest XOR2 placement took 73 s with it, 10 s
  with the clauses). The clauses are local, so an unsat answer proves that
  a placement does not route.
- **Size of the model**: a link carries only its nodes' net, so at most
  one net is posed on nodes alone, and a conflict that a pair between the
  two elements or their nodes implies is left out (OAI21_X1: 1044 of 6624
  conflicts remain, 31 k of 79 k clauses; z3's preprocessing, not its
  search, was most of the time of a placement that does not route).
- **Pins**: a signal pin is any li1 of its net that covers an li.1 square
  around a grid point (li1 x track, met1 y track 0.185 + 0.37 k whose via
  keeps met1.2 from the rails); pins of different nets may share an x track.
  No met1 is drawn in a cell.
- **Rules**: every pair of elements closer than li.3 (poly.2, licon.2 for
  poly cuts) is either one-net-only (they overlap or face each other along a
  side at least li.1 long: the cleaner fills the gap) or never-both (a corner
  or sliver); `bract_plan::near` decides, from the values in
  `sky130_hs.toml`. Only li1 gaps are filled: two poly shapes that face each
  other across less than poly.2 rule each other out even for one net, and
  the independent check (`Plan::spacing_faults`) reports such a notch of
  one net (`bract_plan::unfilled_gap`; two rects offset at a corner face
  nothing). XOR2 drew one (two pads of A 0.17 apart) that only Magic caught.

## Objective

Among the layouts that keep the rules, `bract-route` takes the least by, in
this order (capacitances from `[caps]`):

1. **Width** in sites. Area is what a library is bought for, and a site
   saved in every instance shortens every wire of a block; the capacitance
   terms below differ by a few percent between layouts of one width.
2. **Whole contacts**: the fewest cut levels left empty (a level of a
   diffusion contact's finger without its cut; the router leaves one out to
   let another net pass over the diffusion). A level counts as whole when
   a pad there is used, or fits beside the routing (its node free or of its
   net, nothing of another net near it), since the cleaner draws every pad
   that fits. Each missing cut puts a licon's
   resistance in series with a device: on INV_X1, one cut per source contact
   made the extracted delay 54.5 ps, every cut 49.4 to 49.7 ps in the layouts
   tried (hs inv_1: 49.9 ps on the same bench, before the extraction counted
   each coupling once), far more than any li1 a
   missing cut saves.
3. **Output node capacitance**: the output diffusion (area × cjs + perimeter
   away from the gate × cjsws of its row; the sidewall along the gate is W per
   finger whatever the order, so it is left out) plus the output li1 (area
   and edge at Magic's li1 values). The diffusion is known once the rows are
   placed, so among equally crowded placements of one width (below) the
   least diffusion is tried first.
4. **Total li1** (and poly bar length): less wire, less coupling between
   nets, fewer places for a defect.

The spine placed output diffusion before width and chose AOI21 at 6 sites
where fewer route; with width first (and the grid above) it is 4.

How the search finds it (`crates/bract-route/src/search.rs`):

- every candidate order (one of each mirror pair: the grid of a mirrored
  placement is the mirror of its grid, midlines snapped toward the centre)
  gives a lower bound in sites from its rows alone (the least of straight
  stripes and of each row on its own, jogged), which prunes orders before
  any solver runs;
- at each width from the least bound up (at most 3 more, a count), each order
  that fits is placed packed, evenly spread, with the slack between its
  gates (room for poly contacts between the stripes), or sheared (each row
  on its own, N packed left and P right or the other way, jogs within
  `jog_max`); each placement is routed, least crowded first (the channel
  density: the most signal nets whose terminals span one x, each needing a
  track of its own there in one layer of li1), then least output
  diffusion, until 2 orders route, 32 placements were tried or 2000 z3
  checks spent (counts);
  whether one routes is asked of z3's SAT tactic after one simplify pass,
  solved afresh (most placements tried do not route, and on them the
  incremental solver's preprocessing took several times the search), its
  in-processing delayed past the conflicts a placement takes
  (`simplify_delay`; it cost more than it saved there); the model without
  its paths (terminals, pins and conflicts only) is asked first, in a
  context of its own: most placements that do not route fail it in a few
  conflicts, on a fifth of the clauses (XOR2 at 7 sites: 10 of its 13);
  a commodity has links into a gate only where it ends there (a gate has
  one poly contact, so no path passes through it): XOR2's gates of A and
  B had a clause per three of some 30 poly contacts for every commodity
  passing by, half its clauses;
- a placement that routes is posed again to the incremental QF_FD solver,
  in a z3 context of its own (z3 counts resources per context, so a shared
  one let the feasibility check change the probes' answers), and optimised
  there: the empty cut levels, then the output li1, then the total li1,
  each by descent from the best answer, every probe asking for any answer
  below it (the cut levels first for none empty), with a z3 resource count
  of its own; a probe that is unsat or runs out ends the level (at most 8
  a level). Asking a quarter of the gap at a time, as before, mostly ran
  out at once: over the central cells and six test cells, 49 cut levels
  stayed empty that way, 34 this way.

The limits are counts, so the search alone is not a proof: XOR2 routes at
7 sites (3.36 um, hs xor2_1 is 3.84), but only 2 of the 200 placements of
its orders whose rows fit 7 sites do (both with the slack between the
gates). By output diffusion alone they were 194th and 195th, and the
search, trying 32, returned 8 sites; least crowded first they are 9th and
10th, and it returns 7 (routing all 200 takes about 7.5 CPU-minutes).
The exhaustive test holds XOR2 too: its brute force (about half a
million P and N order pairs) finds 7 sites as well.

OAI21_X1 does not route at its row bound of 4 sites (the exhaustive test:
no order at any spread). What blocks it is crossing in one layer of li1: at
4 sites placements route once the connectivity of any one of Y,
the inner N node or the supplies is left out of the model. More li1
levels do not change it: with a third band level midway between the
channels (1.45, poly contacts there too), or a level in each gap between
the rows' cut levels and the band, no placement routes at 4 sites either.

**Large cells** (`crates/bract-place/src/group.rs`): past 12 fingers, a
cell of several channel-connected groups (fingers joined by diffusion nets
other than the supplies) is ordered group by group: each group's own Euler
orders, the groups side by side in the orders of least net span, a beam
over each group's best orders either way round. A 22-device flip-flop has
more than 200000 Euler orders of its N row alone; by groups it places in
milliseconds. A cell of 12 fingers or fewer and several groups whose whole
orders pass a count cap is ordered by groups too: a transmission-gate latch
(12 devices) has more than 200000 whole candidates. DLY10 (ten inverters,
20 devices, `tests/cases/route/`) places by groups and routes at 15 sites, neighbours sharing their supply
diffusion. A TG master-slave flip-flop (22 devices, hs dfxtp_1 is 17 sites)
places but does not route at 17 to 20 sites, nor at 24: its clock nets drive gates
across the cell, and every net that joins the P and N rows between them
crosses their li1. li1 is one layer and met1 stays out of the cell, so the
clocks need poly in the band, running between the split gates of the
transmission-gate columns: the router's next step for release 2.

Transmission gates today pair by gate net: the P device of one gate and the
N device of the other, both driven by S, share a column. A TG 2:1 mux
(8 devices; hs mux2_1 is 9 sites) routes at none of 7 to 10 sites, and a TG
latch (12 devices; hs dlxtp_1 is 16 sites) places by groups but routes at
none of 12 to 16 sites, nor at 18. In the mux, the data nets A0 and A1 and
the shared node each join a P contact to an N contact, and those three
chords cross pairwise: with the connectivity of any one net left out, the
mux still does not route at 10 sites. One way out is a column per TG (P
gate S over N gate its complement), one of the two gate nets in poly and
the other in li1 crossing it; the placer does not offer such split columns
yet, and their two poly contacts do not stack at one x (the pads at the
channels 1.28 and 1.62 are closer than poly.2). The kit's mux2_1 takes
another: a P-only and an N-only column (measured: six poly columns, the
contacts in one band level); tried here as one empty slot in each row for
each TG gate net, the mux still did not route at 8 or 9 sites in about 400
placements: most left a P-only or N-only gate no poly contact position
(its neighbour's riser within poly.2), the rest were unsat. A band level
at 1.45 did not route it at 10 sites either.

The exhaustive test (`crates/bract-route/tests/exhaustive.rs`) routes every
diffusion order of the cells with up to four inputs at every width and must
find the search's width.

## Taps (LU.2 / LU.3 < 15 um)

Logic cells carry no taps. `TAP` (1 site, LEF class CORE WELLTAP) holds a P
tap to VGND (substrate) and an N tap to VPWR (nwell), each one licon with li1
to its rail. The block places a TAP every `tap_distance` = 14 um in each row
(OpenROAD `tapcell -distance 14`), so every diffusion is within 14 um of a
tap of its own row, under `latchup_max` = 15 um (LU.2, LU.3). A lone logic
cell fails nwell.4 / LU.2 / LU.3 in Magic, as kit cells do; TAP | cell | TAP
and the arrays are clean.

TAP implants keep the logic cells' bands at the row edges so that every
abutment merges, also across the shared rail and at diagonal corners:
NSDM [0, nsd.1], PSDM around the P tap (psd.5a), nothing, NSDM around the N
tap starting nsd.2 above implant_y, PSDM to the row top.

## Fillers

`FILL1`, `FILL2`, `FILL4` (1, 2, 4 sites, CORE SPACER): the frame only —
rails, li1 bands with mcons, nwell/pwell (VPB/VNB), implant and LVTN bands.

## Cell ports

Logic cells: signal pins on li1 (`locali`) labels on their x track, then
VPWR/VGND on the met1 rails (with `abutment`), VPB on nwell, VNB on pwell,
numbered in subckt order. TAP: VPWR VGND. FILLn: VPWR VGND VPB VNB.
