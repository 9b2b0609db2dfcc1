* expect: 5: XMN: w=0.415 is below the minimum width 0.42 (device.w_min)
* W just past the rule: device.w_min - 5 nm (W = w_min passes: unit test)
.subckt INV_X1 A Y VPWR VGND VPB VNB
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.415 l=0.15
.ends INV_X1
