* DLY10 (proof case of the in-cell router, not a library cell): ten inverters in a chain, A -> X,
*   20 devices in ten channel-connected groups: a cell past the placer's whole-cell enumeration
*   (bract_place::group), ordered group by group. Ports: signal pins, then VPWR VGND VPB VNB.
*   W and L in um; hs sizes: every P 1.12, every N 0.74.
.subckt DLY10 A X VPWR VGND VPB VNB
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMP1 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN1 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMP2 n3 n2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN2 n3 n2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMP3 n4 n3 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN3 n4 n3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMP4 n5 n4 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN4 n5 n4 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMP5 n6 n5 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN5 n6 n5 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMP6 n7 n6 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN6 n7 n6 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMP7 n8 n7 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN7 n8 n7 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMP8 n9 n8 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN8 n9 n8 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMP9 X n9 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN9 X n9 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends DLY10
