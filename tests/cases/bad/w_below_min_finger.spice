* expect: 4: XMP: w=0.83 with nf=2 gives 0.415 um fingers, below the minimum width 0.42 (device.w_min)
* two fingers of 0.415 um: the finger, not the total, is held to device.w_min
.subckt INV_X1 A Y VPWR VGND VPB VNB
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.83 l=0.15 nf=2
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends INV_X1
