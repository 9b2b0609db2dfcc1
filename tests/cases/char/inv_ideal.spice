* An ideal inverter under the name INV_X1 (same ports) for the edge cases of the
* characterizer's stops (char/stop_edges.py fills in the four numbers):
*   @HI@ @LO@  the DC output at A=0 and A=1, as fractions of VPWR (logic levels 1 and 0)
*   @DF@       the falling output ends this fraction of VPWR above its DC level (short of it)
*   @DR@       the rising output ends this fraction of VPWR below its DC level (short of it)
* The offsets ramp in over the first picosecond of a transient (time = 0 at the DC
* operating point, so the DC levels are HI and LO); they grow with the input's move
* toward the state they belong to, so each offset shows only at the end of its edge.
* No transistor: the output follows the input ramp. R1 draws a leakage current from
* VPWR (the characterizer requires leakage > 0), C1 is an input capacitance.
.subckt INV_X1 A Y VPWR VGND VPB VNB
B1 Y VGND V = V(VPWR,VGND) * ( @HI@ * (1 - V(A,VGND) / V(VPWR,VGND)) + @LO@ * V(A,VGND) / V(VPWR,VGND)
+ + ( @DF@ * V(A,VGND) / V(VPWR,VGND) - @DR@ * (1 - V(A,VGND) / V(VPWR,VGND)) ) * min(time / 1e-12, 1) )
R1 VPWR VGND 1e9
C1 A VGND 1e-15
.ends INV_X1
