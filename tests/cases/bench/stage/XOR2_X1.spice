* XOR2_X1: a test declaration of the independent bench's coverage check (bench/ind/indep.py
* coverage), stage 2, with tests/cases/bench/xor2_plan.lib: a non-unate cell, Y = A ^ B.
*@ function Y = A ^ B
*@ stage 2
*@ kit sky130_fd_sc_hs__xor2_1
.subckt XOR2_X1 A B Y VPWR VGND VPB VNB
.ends XOR2_X1
