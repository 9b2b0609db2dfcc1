* CB: a synthetic cell of the run order test (tests/run_order.py), stage 1; never built.
*@ function Y = !(A & B)
*@ kit sky130_fd_sc_hs__nand2_1
*@ stage 1
.subckt CB A B Y VPWR VGND VPB VNB
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN0 Y A n VNB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XN1 n B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends CB
