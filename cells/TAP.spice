* TAP: well and substrate tie, no devices. The N tap ties the nwell (the cells' VPB) to VPWR and
*@ physical tap
* the P tap ties the substrate/pwell (VNB) to VGND inside the cell, so VPB and VNB are not separate
* pins: a tap whose well is not on VPWR extracts VPB as its own net and fails LVS.
* LVS of a device-less cell (signoff/lvs_phys.py): no devices on either side, and the extracted
* ports are exactly these, each once (a short merges two, an open label drops one). The ties are
* checked where they act: in TAP | cell | TAP and the arrays, every logic cell's VPB must be the
* VPWR net and its VNB the VGND net (signoff/lvs_ties.py).
.subckt TAP VPWR VGND
.ends TAP
