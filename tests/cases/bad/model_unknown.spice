* expect: 4: XMP: unknown device model `sky130_fd_pr__pfet_01v8_hvt`: the template takes sky130_fd_pr__pfet_01v8 and sky130_fd_pr__nfet_01v8_lvt
* unknown device model: the kit's hvt pfet is not one of the template's two devices
.subckt INV_X1 A Y VPWR VGND VPB VNB
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends INV_X1
