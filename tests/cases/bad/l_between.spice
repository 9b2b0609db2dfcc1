* expect: 5: XMN: l=0.245 is not one of the template's gate lengths 0.15, 0.16, 0.25, 0.35 (device.l_allowed)
* L just short of an allowed length above the minimum: 0.245 on the N device (0.25 passes: unit test)
.subckt INV_X1 A Y VPWR VGND VPB VNB
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.16
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.245
.ends INV_X1
