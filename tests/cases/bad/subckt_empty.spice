* expect: 3: `.subckt INV_X1` holds no transistors
* a .subckt with no transistors
.subckt INV_X1 A Y VPWR VGND VPB VNB
.ends INV_X1
