* expect: 4: `MP`: write transistors as subckt calls `XMP d g s b MODEL w=.. l=..` (the sky130 devices are subckts)
* a bare MOSFET line: the sky130 devices are subckts, called with X
.subckt INV_X1 A Y VPWR VGND VPB VNB
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends INV_X1
