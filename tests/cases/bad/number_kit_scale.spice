* expect: 4: XMP: w=1120000u is a millimetre or more: w and l are in um; in the kit's netlists `u` is SI micro under `.option scale=1e-6` (650000u = 0.65 um)
* a width written the kit's way (u under .option scale=1e-6)
.subckt INV_X1 A Y VPWR VGND VPB VNB
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1120000u l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends INV_X1
