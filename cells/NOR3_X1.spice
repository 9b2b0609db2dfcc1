* NOR3_X1: Y = !(A | B | C). The schematic is the source: bract reads it, LVS compares with it.
*@ function Y = !(A | B | C)
*@ stage 2
*@ kit sky130_fd_sc_hs__nor3_1
* Ports: signal pins, then VPWR VGND VPB VNB. W and L in um.
* P: A (at VPWR), B, C (at Y) in series, inner nodes n1, n2. N: A, B and C in parallel from Y to VGND.
* Widths as the kit's sky130_fd_sc_hs__nor3_1 (measured: every P 1.12, every N 0.74, L 0.15).
.subckt NOR3_X1 A B C Y VPWR VGND VPB VNB
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP1 n2 B n1 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP2 Y C n2 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN1 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN2 Y C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends NOR3_X1
