* NOR2_X1: Y = !(A | B). The schematic is the source: bract reads it, LVS compares with it.
*@ function Y = !(A | B)
*@ stage 2
*@ kit sky130_fd_sc_hs__nor2_1
* Ports: signal pins, then VPWR VGND VPB VNB. W and L in um.
* P: A (at VPWR) in series with B (at Y), inner node n1. N: A and B in parallel from Y to VGND.
* Widths as the kit's sky130_fd_sc_hs__nor2_1 (measured: every P 1.12, every N 0.74, L 0.15).
.subckt NOR2_X1 A B Y VPWR VGND VPB VNB
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP1 Y B n1 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN1 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends NOR2_X1
