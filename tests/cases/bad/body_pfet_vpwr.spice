* expect: 4: XMP: pfet body on `VPWR`, must be VPB (the n-well)
* a pfet body on VPWR instead of VPB
.subckt INV_X1 A Y VPWR VGND VPB VNB
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends INV_X1
