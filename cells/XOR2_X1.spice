* XOR2_X1: X = A ^ B, as n1 = NOR(A, B) and X = !((A & B) | n1). The schematic is the source: bract reads it, LVS compares with it.
*@ function X = A ^ B
*@ stage 2
*@ kit sky130_fd_sc_hs__xor2_1
* Ports: signal pins, then VPWR VGND VPB VNB. W and L in um.
* NOR to n1: P A (at VPWR) in series with B (at n1), inner node n2; N A and B in parallel from
* n1 to VGND. AOI21 to X: P A and B in parallel from VPWR to n3, then n1 from n3 to X; N A (at X)
* in series with B (at VGND), inner node n4, and n1 from X to VGND.
* Widths: every P 1.12, every N 0.74, L 0.15, for the width. The kit's xor2_1 (measured: NOR
* P 1.00, N 0.55; AOI21 every P 1.12, every N 0.74) has two widths in each row: with its NOR sizes
* bract routes the cell at 9 sites (4.32 um) only, with one width per row at 7 (3.36 um), under
* xor2_1's 3.84 um.
.subckt XOR2_X1 A B X VPWR VGND VPB VNB
XMP0 n2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP1 n1 B n2 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMP2 n3 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP3 n3 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP4 X n1 n3 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN2 X A n4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN3 n4 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN4 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends XOR2_X1
