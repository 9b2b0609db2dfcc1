* STAGEEMPTY_X1: a test declaration of the independent bench's stage reader (bench/ind/indep.py stage_of).
*@ function Y = !(A & B & C)
*@ stage
*@ kit sky130_fd_sc_hs__nand3_1
.subckt STAGEEMPTY_X1 A B C Y VPWR VGND VPB VNB
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP2 Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN0 Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN1 n1 B n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN2 n2 C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends STAGEEMPTY_X1
