* OR2_X1: X = A | B, a NOR2 and an inverter in one cell. The schematic is the source: bract reads it, LVS compares with it.
*@ function X = A | B
*@ stage 2
*@ kit sky130_fd_sc_hs__or2_1
* Ports: signal pins, then VPWR VGND VPB VNB. W and L in um.
* Stage 1, NOR2 to the inner node nb: P A (at VPWR) in series with B (at nb), inner node n1;
* N A and B in parallel from nb to VGND; every device at the minimum width 0.42. Stage 2: nb to X
* at INV_X1's widths (P 1.12, N 0.74). The inner node carries 1.86 um of gate against 0.84 per
* input: an electrical fanout of 2.2 and, with a NOR2's logical effort 5/3, a stage effort of 3.7.
* The kit's or2_1 (measured: first stage P 0.84, N 0.55; output P 1.12, N 0.74) has 1.9.
.subckt OR2_X1 A B X VPWR VGND VPB VNB
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP1 nb B n1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN0 nb A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN1 nb B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP2 X nb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN2 X nb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends OR2_X1
