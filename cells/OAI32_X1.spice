* OAI32_X1: Y = !((A1 | A2 | A3) & (B1 | B2)). The schematic is the source: bract reads it, LVS compares with it.
*@ function Y = !((A1 | A2 | A3) & (B1 | B2))
*@ stage 2
*@ kit sky130_fd_sc_hs__o32ai_1
* Ports: signal pins, then VPWR VGND VPB VNB. W and L in um.
* P: A1 (at VPWR), A2, A3 (at Y) in series, inner nodes n1, n2; B1 (at VPWR) in series with B2
* (at Y), inner node n3. N: A1, A2 and A3 in parallel from VGND to n4, then B1 and B2 in
* parallel from n4 to Y.
* Widths as the kit's sky130_fd_sc_hs__o32ai_1 (measured: every P 1.12, every N 0.74, L 0.15).
.subckt OAI32_X1 A1 A2 A3 B1 B2 Y VPWR VGND VPB VNB
XMP0 n1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP1 n2 A2 n1 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP2 Y A3 n2 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP3 n3 B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP4 Y B2 n3 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN0 n4 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN1 n4 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN2 n4 A3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN3 Y B1 n4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN4 Y B2 n4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends OAI32_X1
