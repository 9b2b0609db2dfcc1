* FILL1: 1 site(s) of rails, nwell and substrate, no devices. Its nwell and pwell carry the
*@ physical fill
* neighbours' body nets across (VPB on nwell, VNB on pwell), tied to the rails only by a TAP.
* LVS of a device-less cell (signoff/lvs_phys.py): no devices on either side, and the extracted
* ports are exactly these, each once, so a rail short (VPWR = VGND), a well short (VPB = VNB) or a
* lost label fails.
.subckt FILL1 VPWR VGND VPB VNB
.ends FILL1
