* NAND2_X1: Y = !(A & B). The schematic is the source: bract reads it, LVS compares with it.
*@ function Y = !(A & B)
*@ kit sky130_fd_sc_hs__nand2_1
*@ sites 3
* Ports: signal pins, then VPWR VGND VPB VNB. W and L in um.
* P: A and B in parallel from VPWR to Y. N: A (at Y) in series with B (at VGND), inner node n1.
* Widths as the kit's sky130_fd_sc_hs__nand2_1 (measured: every P 1.12, every N 0.74, L 0.15).
.subckt NAND2_X1 A B Y VPWR VGND VPB VNB
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN0 Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends NAND2_X1
