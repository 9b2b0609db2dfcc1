* expect: 5: XMN: gate net `B` connects nowhere: no other terminal is on it and it is not a port
* a gate net that connects nowhere: B is on one gate and is not a port
.subckt INV_X1 A Y VPWR VGND VPB VNB
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends INV_X1
