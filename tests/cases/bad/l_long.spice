* expect: 4: XMP: l=0.155 is not one of the template's gate lengths 0.15, 0.16, 0.25, 0.35 (device.l_allowed)
* L just past the minimum on the long side, just short of the next allowed 0.16: 0.155 (0.15 and 0.16 pass: unit test)
.subckt INV_X1 A Y VPWR VGND VPB VNB
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.155
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends INV_X1
