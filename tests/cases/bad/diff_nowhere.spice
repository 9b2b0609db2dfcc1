* expect: 5: XMN1: diffusion net `n1` connects nowhere: no other terminal is on it and it is not a port
* a diffusion net that connects nowhere: a stack node mistyped, n1 and n2 are each on one terminal
.subckt INV_X1 A Y VPWR VGND VPB VNB
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN1 Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN2 n2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends INV_X1
