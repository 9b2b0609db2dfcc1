* CC: a synthetic cell of the run order test (tests/run_order.py), stage 1; never built.
*@ function Y = !(A | B)
*@ kit sky130_fd_sc_hs__nor2_1
*@ stage 1
.subckt CC A B Y VPWR VGND VPB VNB
XP0 n A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP1 Y B n VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XN1 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends CC
