* R+C toy (template) for the edge cases of extract/capcheck.py (capcheck_cases.txt):
* the nets of capcheck_toy_conly.spice split into extresist-style subnodes (A.n0, A.t0,
* A.t1 on A; Y.t0 on Y; a_116_47.t0, .t1 with no node of the net's own name), each net's
* capacitance spread over them. @A@ and @N2@ (fF) are set by the case: with A = 0.1 and
* N2 = 0.003 every net's total is the C-only one (A: 0.1 + 0.1 + A + 0.1 (A-Y);
* a_116_47: 0.002 + N2; VNB: 0.902 + A + N2).
.subckt TOY A Y VGND VNB
X0 a_116_47.t1 A.t0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
X1 Y.t0 A.t1 a_116_47.t0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
R0 A A.n0 100
R1 A.n0 A.t0 100
R2 A.n0 A.t1 100
R3 Y Y.t0 50
R4 a_116_47.t0 a_116_47.t1 40
C0 A VNB 0.1f
C1 A.n0 VNB 0.1f
C2 A.t0 VNB @A@f
C3 A Y 0.1f
C4 Y VNB 0.1f
C5 Y.t0 VNB 0.1f
C6 a_116_47.t0 VNB 0.002f
C7 a_116_47.t1 VNB @N2@f
C8 VGND VNB 0.5f
.ends
