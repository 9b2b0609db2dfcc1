* XNOR2_X1: Y = !(A ^ B), as n1 = NAND(A, B) and Y = !((A | B) & n1). The schematic is the source: bract reads it, LVS compares with it.
*@ function Y = !(A ^ B)
*@ stage 2
*@ kit sky130_fd_sc_hs__xnor2_1
* Ports: signal pins, then VPWR VGND VPB VNB. W and L in um.
* NAND to n1: P A and B in parallel from VPWR to n1; N A (at VGND) in series with B (at n1),
* inner node n2. OAI21 to Y: P A (at VPWR) in series with B (at Y), inner node n3, and n1 from
* VPWR to Y; N A and B in parallel from VGND to n4, then n1 from n4 to Y.
* Widths: every P 1.12, every N 0.74, L 0.15, for the width. The kit's xnor2_1 (measured: NAND
* P 0.84, N 0.64; OAI21 every P 1.12, every N 0.74) has two widths in each row: with its NAND sizes
* bract routes the cell at 8 sites (3.84 um) only, with one width per row at 7 (3.36 um), xnor2_1's
* own 3.36 um.
.subckt XNOR2_X1 A B Y VPWR VGND VPB VNB
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP1 n1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN0 n2 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN1 n1 B n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMP2 n3 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP3 Y B n3 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP4 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN2 n4 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN3 n4 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN4 Y n1 n4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends XNOR2_X1
