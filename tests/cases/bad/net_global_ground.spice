* expect: 5: XMN: net `0` is SPICE's global ground, not a cell net: connect to VGND
* node 0 is SPICE's global ground
.subckt INV_X1 A Y VPWR VGND VPB VNB
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN Y A 0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends INV_X1
