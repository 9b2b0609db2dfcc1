* expect: 4: nets `y` and `Y` (line 3) differ only in case: SPICE reads them as one net; write one spelling
* y and Y: one net to SPICE, two to Magic
.subckt INV_X1 A Y VPWR VGND VPB VNB
XMP y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends INV_X1
