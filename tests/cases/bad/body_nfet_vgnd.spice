* expect: 5: XMN: nfet body on `VGND`, must be VNB (the p-well)
* an nfet body on VGND instead of VNB
.subckt INV_X1 A Y VPWR VGND VPB VNB
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends INV_X1
