* NAND3_X1: Y = !(A & B & C). The schematic is the source: bract reads it, LVS compares with it.
*@ function Y = !(A & B & C)
*@ stage 2
*@ kit sky130_fd_sc_hs__nand3_1
* Ports: signal pins, then VPWR VGND VPB VNB. W and L in um.
* P: A, B and C in parallel from VPWR to Y. N: A (at Y), B, C (at VGND) in series, inner nodes n1, n2.
* Widths as the kit's sky130_fd_sc_hs__nand3_1 (measured: every P 1.12, every N 0.74, L 0.15).
.subckt NAND3_X1 A B C Y VPWR VGND VPB VNB
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP2 Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN0 Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN1 n1 B n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN2 n2 C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends NAND3_X1
