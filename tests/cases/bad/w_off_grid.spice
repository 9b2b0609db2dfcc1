* expect: 4: XMP: w=1.123 (1123 nm) is not on the 5 nm grid
* W off the 5 nm grid
.subckt INV_X1 A Y VPWR VGND VPB VNB
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.123 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends INV_X1
