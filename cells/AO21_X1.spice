* AO21_X1: X = (A1 & A2) | B1, an AOI21 and an inverter in one cell. The schematic is the source: bract reads it, LVS compares with it.
*@ function X = (A1 & A2) | B1
*@ stage 2
*@ kit sky130_fd_sc_hs__a21o_1
* Ports: signal pins, then VPWR VGND VPB VNB. W and L in um.
* Stage 1, AOI21 to the inner node nb: P A1 and A2 in parallel from VPWR to n1, then B1 from n1
* to nb; N A1 (at nb) in series with A2 (at VGND), inner node n2, and B1 from nb to VGND.
* Stage 2: nb to X at INV_X1's widths (P 1.12, N 0.74).
* Widths as the kit's sky130_fd_sc_hs__a21o_1 (measured: first stage every P 1.00, every N 0.64;
* output P 1.12, N 0.74; L 0.15).
.subckt AO21_X1 A1 A2 B1 X VPWR VGND VPB VNB
XMP0 n1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP1 n1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2 nb B1 n1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN0 nb A1 n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XMN1 n2 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XMN2 nb B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
XMP3 X nb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN3 X nb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends AO21_X1
