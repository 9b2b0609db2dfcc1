* AOI21_X1: Y = !((A1 & A2) | B1). The schematic is the source: bract reads it, LVS compares with it.
*@ function Y = !((A1 & A2) | B1)
*@ kit sky130_fd_sc_hs__a21oi_1
*@ sites 4
* Ports: signal pins, then VPWR VGND VPB VNB. W and L in um.
* P: A1 and A2 in parallel from VPWR to n1, then B1 from n1 to Y.
* N: A1 (at Y) in series with A2 (at VGND), inner node n2; B1 from Y to VGND.
* Widths as the kit's sky130_fd_sc_hs__a21oi_1 (measured: every P 1.12, every N 0.74, L 0.15).
.subckt AOI21_X1 A1 A2 B1 Y VPWR VGND VPB VNB
XMP0 n1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP1 n1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP2 Y B1 n1 VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN0 Y A1 n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN1 n2 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends AOI21_X1
