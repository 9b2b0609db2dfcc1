* expect: 3: no .subckt in the file (first statement: `XMP`); a cell netlist is `.subckt NAME PINS... VPWR VGND VPB VNB` ... `.ends`
* no .subckt in the file: bare device lines
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.end
