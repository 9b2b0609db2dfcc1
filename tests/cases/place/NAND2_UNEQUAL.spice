* NAND2_UNEQUAL (placer test case): a NAND2 whose N stack has fingers of
* unequal width. The drawer draws one width per diffusion region, so the
* stack's middle node cannot be shared: the N row breaks and n1 is routed.
.subckt NAND2_UNEQUAL A B Y VPWR VGND VPB VNB
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN0 Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
.ends NAND2_UNEQUAL
