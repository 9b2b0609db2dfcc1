* expect: 7: XMN: l=0.145 is not the template's gate length 0.15 (device.l)
* L just past the template's on the short side: 0.145, written on a continuation line (the error names that line)
.subckt INV_X1 A Y VPWR VGND VPB VNB
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt
+ w=0.74
+ l=0.145
.ends INV_X1
