* OA21_X1: X = (A1 | A2) & B1, an OAI21 and an inverter in one cell. The schematic is the source: bract reads it, LVS compares with it.
*@ function X = (A1 | A2) & B1
*@ stage 2
*@ kit sky130_fd_sc_hs__o21a_1
* Ports: signal pins, then VPWR VGND VPB VNB. W and L in um.
* Stage 1, OAI21 to the inner node nb: P A1 (at VPWR) in series with A2 (at nb), inner node n1,
* and B1 from VPWR to nb; N A1 and A2 in parallel from VGND to n2, then B1 from n2 to nb.
* Stage 2: nb to X at INV_X1's widths (P 1.12, N 0.74).
* Widths as the kit's sky130_fd_sc_hs__o21a_1 (measured: first stage P A1, A2 1.00 and B1 0.84,
* every N 0.64; output P 1.12, N 0.74; L 0.15) but for B1's P, 1.00 as A1's and A2's: with 0.84
* `bract cell` finds no placement under 7 sites (row bound 3.36 um), with 1.00 it routes at 6
* (2.88 um, the width of o21a_1).
.subckt OA21_X1 A1 A2 B1 X VPWR VGND VPB VNB
XMP0 n1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP1 nb A2 n1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2 nb B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN0 n2 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XMN1 n2 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XMN2 nb B1 n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XMP3 X nb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN3 X nb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends OA21_X1
