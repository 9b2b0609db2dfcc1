"""GDS layer/datatype pairs of sky130A that the sign-off Python reads, from
the [gds] table of tech/sky130_hs.toml (the one place they are written)."""
from bractkit import gds_layer

DIFF = gds_layer("diff")        # diff and tap
POLY = gds_layer("poly")
LICON = gds_layer("licon")
LI1 = gds_layer("li1")
LI1_LABEL = gds_layer("li1_label")
MET1 = gds_layer("met1")
MET1_LABEL = gds_layer("met1_label")
NWELL = gds_layer("nwell")
NWELL_LABEL = gds_layer("nwell_label")
PWELL_LABEL = gds_layer("pwell_label")
PWELL_PIN = gds_layer("pwell_pin")
BOUNDARY_MAGIC = gds_layer("boundary_magic")   # Magic's prBoundary (the kit uses boundary_kit)
