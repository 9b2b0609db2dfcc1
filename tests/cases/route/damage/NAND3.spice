* NAND3, damaged for the route-proof gate: XMN1 is 0.75 um wide, not 0.74; LVS of the routed NAND3
* against it must fail (tests/plan.d/27-route-proof.txt).
* Ports: signal pins, then VPWR VGND VPB VNB. W and L in um. hs sizes: every P 1.12, every N 0.74.
* P: A, B and C in parallel from VPWR to Y. N: A (at Y), B, C (at VGND) in series, inner nodes n1 n2.
.subckt NAND3 A B C Y VPWR VGND VPB VNB
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMP2 Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN0 Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XMN1 n1 B n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15
XMN2 n2 C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends NAND3
