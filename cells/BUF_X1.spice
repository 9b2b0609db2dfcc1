* BUF_X1: X = A, two inverters in one cell. The schematic is the source: bract reads it, LVS compares with it.
*@ function X = A
*@ stage 2
*@ kit sky130_fd_sc_hs__buf_1
* Ports: signal pins, then VPWR VGND VPB VNB. W and L in um.
* Stage 1: A to the inner node nb (P and N at the minimum width, 0.42). Stage 2: nb to X at
* INV_X1's widths (P 1.12, N 0.74), the drive of an X1 cell. The inner node carries the second
* stage's 1.86 um of gate against the first stage's 0.84: an electrical fanout of 2.2, the most
* the minimum width allows with an X1 output; the kit's buf_1 has 1.34 (first stage P 0.84,
* N 0.55, measured), a fanout of about 3 to 4 would need a first stage under w_min.
.subckt BUF_X1 A X VPWR VGND VPB VNB
XMP0 nb A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN0 nb A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP1 X nb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN1 X nb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends BUF_X1
