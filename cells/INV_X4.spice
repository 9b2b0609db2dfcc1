* INV_X4: Y = !A, four times INV_X1's drive. The schematic is the source: bract reads it, LVS compares with it.
*@ function Y = !A
*@ stage 2
*@ kit sky130_fd_sc_hs__inv_4
* Ports: signal pins, then VPWR VGND VPB VNB. W and L in um.
* One P and one N device of four times INV_X1's width; bract folds each into four fingers.
* Widths as the kit's sky130_fd_sc_hs__inv_4 (measured: four P fingers of 1.12, four N of 0.74, L 0.15).
.subckt INV_X4 A Y VPWR VGND VPB VNB
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=4.48 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=2.96 l=0.15
.ends INV_X4
