* AOI221_X1: Y = !((A1 & A2) | (B1 & B2) | C1). The schematic is the source: bract reads it, LVS compares with it.
*@ function Y = !((A1 & A2) | (B1 & B2) | C1)
*@ stage 2
*@ kit sky130_fd_sc_hs__a221oi_1
* Ports: signal pins, then VPWR VGND VPB VNB. W and L in um.
* P: A1 and A2 in parallel from VPWR to n1, B1 and B2 in parallel from n1 to n2, then C1 from n2 to Y.
* N: A1 (at Y) in series with A2 (at VGND), inner node n3; B1 (at Y) in series with B2, inner
* node n4; C1 from Y to VGND.
* Widths as the kit's sky130_fd_sc_hs__a221oi_1 (measured: every P 1.12, every N 0.74, L 0.15).
.subckt AOI221_X1 A1 A2 B1 B2 C1 Y VPWR VGND VPB VNB
XMP0 n1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP1 n1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP2 n2 B1 n1 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP3 n2 B2 n1 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP4 Y C1 n2 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN0 Y A1 n3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN1 n3 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN2 Y B1 n4 VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN3 n4 B2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN4 Y C1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends AOI221_X1
