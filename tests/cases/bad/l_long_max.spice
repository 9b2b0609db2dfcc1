* expect: 4: XMP: l=0.355 is not one of the template's gate lengths 0.15, 0.16, 0.25, 0.35 (device.l_allowed)
* L just past the longest allowed length: 0.355 (0.35 passes: unit test)
.subckt INV_X1 A Y VPWR VGND VPB VNB
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.355
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.35
.ends INV_X1
