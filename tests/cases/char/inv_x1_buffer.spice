* Damage case for the characterizer's function check (char/damage.py not-inverter):
* a buffer (two inverters in series) under the name INV_X1, same ports. Y = A, not !A.
.subckt INV_X1 A Y VPWR VGND VPB VNB
XP1 M A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XN1 M A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XP2 Y M VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XN2 Y M VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends INV_X1
