* INV_X1: Y = !A. The schematic is the source: bract reads it, LVS compares with it.
*@ function Y = !A
*@ kit sky130_fd_sc_hs__inv_1
*@ sites 2
* Ports: signal pins, then VPWR VGND VPB VNB. W and L in um.
.subckt INV_X1 A Y VPWR VGND VPB VNB
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends INV_X1
