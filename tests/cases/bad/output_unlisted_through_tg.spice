* expect: 4: net `Z` is driven (XMP, XTP, XMN, XTN) but reaches no gate and is not a port: an output missing from the pin list
* the inverter's output passes a transmission gate to Z, and Z reaches no gate and no port
.subckt TGINV A E EB VPWR VGND VPB VNB
XMP Z A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN Z A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XTP Z EB W VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XTN Z E W VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends TGINV
