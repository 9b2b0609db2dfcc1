* expect: 3: `.subckt INV_X1` has no signal pins: list its inputs and outputs before VPWR VGND VPB VNB
* only the supplies: no signal pin
.subckt INV_X1 VPWR VGND VPB VNB
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends INV_X1
