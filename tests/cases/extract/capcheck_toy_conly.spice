* C-only toy for the edge cases of extract/capcheck.py (capcheck_cases.txt).
* Net totals (fF): A 0.4 (0.3 + 0.1), Y 0.3 (0.1 + 0.2), a_116_47# 0.005, VGND 0.5,
* VNB 1.005 (0.3 + 0.2 + 0.005 + 0.5).
.subckt TOY A Y VGND VNB
X0 a_116_47# A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
X1 Y A a_116_47# VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
C0 A VNB 0.3f
C1 A Y 0.1f
C2 Y VNB 0.2f
C3 a_116_47# VNB 0.005f
C4 VGND VNB 0.5f
.ends
