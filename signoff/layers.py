"""GDS layer/datatype pairs of sky130A that the sign-off Python reads (the kit's layer map,
libs.tech/klayout/tech/sky130A.lyp; Magic writes these from the .mag). One place for them."""
DIFF = (65, 20)        # diff and tap
POLY = (66, 20)
LI1 = (67, 20)
LI1_LABEL = (67, 5)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
NWELL = (64, 20)
NWELL_LABEL = (64, 5)
PWELL_LABEL = (64, 59)
PWELL_PIN = (122, 16)
BOUNDARY_MAGIC = (235, 4)   # Magic's prBoundary (the kit uses 236/0)
