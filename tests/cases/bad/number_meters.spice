* expect: 4: XMP: w=1.12e-6 is less than 1 nm: w and l are in um (e.g. w=1.12)
* a width written in metres as a plain number
.subckt INV_X1 A Y VPWR VGND VPB VNB
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12e-6 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends INV_X1
