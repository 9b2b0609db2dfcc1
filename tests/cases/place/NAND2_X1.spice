* NAND2_X1 (placer test case): Y = !(A & B). P in parallel, N in series.
.subckt NAND2_X1 A B Y VPWR VGND VPB VNB
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN0 Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends NAND2_X1
