* INV_X2 (placer test case): Y = !A with twice INV_X1's widths, which the
* row holds only as two fingers per device (folding).
.subckt INV_X2 A Y VPWR VGND VPB VNB
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.24 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.48 l=0.15
.ends INV_X2
