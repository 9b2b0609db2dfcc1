* SA: a synthetic cell of the run order test (tests/run_order.py), stage 3; never built.
*@ function Y = !A
*@ kit sky130_fd_sc_hs__inv_1
*@ stage 3
.subckt SA A Y VPWR VGND VPB VNB
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends SA
