* expect: 4: `.param` is not supported: a cell netlist holds only transistor lines between .subckt and .ends
* a dot command inside the subckt
.subckt INV_X1 A Y VPWR VGND VPB VNB
.param wp=1.12
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends INV_X1
