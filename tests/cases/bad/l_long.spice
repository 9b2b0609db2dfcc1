* expect: 4: XMP: l=0.155 is not the template's gate length 0.15 (device.l)
* L just past the template's on the long side: 0.155 (0.15 passes: unit test)
.subckt INV_X1 A Y VPWR VGND VPB VNB
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.155
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends INV_X1
