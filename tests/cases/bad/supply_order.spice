* expect: 3: the pin list must end with VPWR VGND VPB VNB in that order, found `A VGND VNB VPB VPWR Y`
* pins in the kit's alphabetical order: the supplies must close the list as VPWR VGND VPB VNB
.subckt INV_X1 A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends INV_X1
