* TIEHI_X1: HI = 1, a tie-high cell. The schematic is the source: bract reads it, LVS compares with it.
*@ tie HI = 1
*@ kit sky130_fd_sc_hs__conb_1
*@ stage 2
* Ports: the output, then VPWR VGND VPB VNB. W and L in um.
* No transistor gate is tied to a supply (signoff/supply_gates.py checks it on this schematic and on
* the extracted netlist): XMN is diode-connected (gate = drain = n1, source VGND) and holds n1 at
* VGND's level; n1 drives the gate of XMP, which ties HI to VPWR. Nothing else reaches n1 but XMP's
* gate and the two junctions, so n1 rests within microvolts of VGND and XMP is fully on.
* XMP is the row's widest P finger (1.12, L 0.15): the DC test (char/tiecheck.py, limits
* char/tie.toml) holds HI within 1 % of VPWR at every corner while it sources or sinks the stated
* load current (at tt 0.30 V, the hard corner, 0.26 mV from VPWR at 10 pA, against 3 mV). XMN is the
* row's widest N finger (0.74, L 0.15): while the supply ramps, XMP's gate capacitance to VPWR and
* to its well lifts n1 until XMN drains it, and that lift is what makes HI lag VPWR; measured with
* the ramp of char/tie.toml at tt 1.80 V, HI lags by 174 mV with XMN 0.42 and by 155 mV with 0.74
* (the band is 180 mV; INV_X1's output with A at VGND lags 108 mV on the same ramp).
* Nearest hs cell: sky130_fd_sc_hs__conb_1 (1.44 um) gives HI and LO in one cell, each tied to its
* rail through a poly resistor (no transistor). Only the width is compared (reports/widths.md):
* the circuits differ, and a cell of ours gives one constant.
.subckt TIEHI_X1 HI VPWR VGND VPB VNB
XMP HI n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XMN n1 n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends TIEHI_X1
