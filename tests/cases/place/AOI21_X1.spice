* AOI21_X1 (placer test case): Y = !((A1 & A2) | B1).
* P: A1 || A2 from VPWR to n1, then B1 to Y. N: A1-A2 stack || B1.
.subckt AOI21_X1 A1 A2 B1 Y VPWR VGND VPB VNB
XMP0 n1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP1 n1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP2 Y B1 n1 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN0 Y A1 n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN1 n2 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends AOI21_X1
