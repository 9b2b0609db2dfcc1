* expect: 4: XMP: source on VPB: VPB and VNB are the well nets, only bodies connect to them
* VPB on a source: the well nets connect to bodies only
.subckt INV_X1 A Y VPWR VGND VPB VNB
XMP Y A VPB VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends INV_X1
