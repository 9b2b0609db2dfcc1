* INV_X2: Y = !A, twice INV_X1's drive. The schematic is the source: bract reads it, LVS compares with it.
*@ function Y = !A
*@ stage 2
*@ kit sky130_fd_sc_hs__inv_2
* Ports: signal pins, then VPWR VGND VPB VNB. W and L in um.
* One P and one N device of twice INV_X1's width; bract folds each into two fingers (the row
* holds a P finger of at most 1.12, an N finger of at most 0.74).
* Widths as the kit's sky130_fd_sc_hs__inv_2 (measured: two P fingers of 1.12, two N of 0.74, L 0.15).
.subckt INV_X2 A Y VPWR VGND VPB VNB
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.24 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.48 l=0.15
.ends INV_X2
