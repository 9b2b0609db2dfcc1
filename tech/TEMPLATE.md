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
- **Channels** are derived: clear of the widest fingers by li.3 from contact
  li1 (N side) and by licon.9 + psd.5a from PSDM/P diffusion (P side). A poly
  contact's li1 pad overhangs along x (li.5), so it is one channel tall; two
  poly contacts on adjacent x tracks need different channels.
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

## Placement objective

Among the placements that keep the rules, `bract-place` takes the least by,
in this order (capacitances from `[caps]`, zero-bias, per unit):

1. **Output diffusion capacitance**: over every diffusion node of an output
   net, area × cjs + perimeter away from the gate × cjsws of its row (P 738
   aF/um², 98.9 aF/um; N 1209 aF/um², 32.3 aF/um; the tt model cards our
   extracted devices are simulated with). The sidewall along the gate is W
   per finger whatever the order, so it is left out.
2. **Width** in sites.
3. **Output li1 capacitance**: the output's li1 between the rows, its length
   estimated as the half perimeter of its bounding box, × (li.1 × 36.99 +
   2 × 40.7) = 87.7 aF/um (Magic's li1 area and fringe values).
4. Ties: fewest channel bars (a net that fits one li1 column keeps it).

Why the li1 comes after the width: for a fixed diffusion the solutions'
output li1 differ by tens of nm. INV_X1's output is 655 aF of diffusion and
101 aF of li1; with the li1 before the width, INV_X1 came out 3 sites wide
to save 20 nm of li1, 1.75 aF (0.2 % of the node, 0.04 % of a 5 fF load),
for 50 % more area and a site more wire for every net that passes it in a
row. The diffusion comes first, as the node's main part: at INV_X1's
widths one nm more of output diffusion along the row costs about 1 aF
(area and both edges), one nm of li1 0.09 aF.

Why not one sum of both capacitances, quantised to a resolution below which
extraction cannot tell two layouts apart: any quantisation puts two layouts
1 aF apart into different steps when a step edge falls between them, so
such a sum would still decide INV_X1's width by where the edge happens to
lie. The order above needs no threshold, and for the rows (diffusion and
width) the brute-force test (`crates/bract-place/tests/exhaustive.rs`)
recomputes it exactly.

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
