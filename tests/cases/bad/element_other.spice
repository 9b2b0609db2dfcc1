* expect: 6: element `R1` is not supported: a cell netlist holds only transistor lines `XM.. d g s b MODEL w=.. l=..`
* a resistor: only transistors
.subckt INV_X1 A Y VPWR VGND VPB VNB
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
R1 Y VGND 1k
.ends INV_X1
