* TIELO_X1: LO = 0, a tie-low cell. The schematic is the source: bract reads it, LVS compares with it.
*@ tie LO = 0
*@ kit sky130_fd_sc_hs__conb_1
*@ stage 2
* Ports: the output, then VPWR VGND VPB VNB. W and L in um.
* No transistor gate is tied to a supply (signoff/supply_gates.py checks it on this schematic and on
* the extracted netlist): XMP is diode-connected (gate = drain = n1, source VPWR) and holds n1 at
* VPWR's level; n1 drives the gate of XMN, which ties LO to VGND. Nothing else reaches n1 but XMN's
* gate and the two junctions, so n1 rests within microvolts of VPWR and XMN is fully on.
* XMN is the row's widest N finger (0.74, L 0.15): the DC test (char/tiecheck.py, limits
* char/tie.toml) holds LO within 1 % of VDD of VGND at every corner while it sources or sinks the
* stated load current (at tt 0.30 V, the hard corner, 0.9 mV from VGND at 10 pA, against 3 mV). XMP
* is the least width (0.42, L 0.15): while the supply ramps, n1 follows VPWR through it and LO stays
* within 6 mV of VGND at every corner (the band is 10 % of VDD).
* Nearest hs cell: sky130_fd_sc_hs__conb_1 (1.44 um) gives HI and LO in one cell, each tied to its
* rail through a poly resistor (no transistor). Only the width is compared (reports/widths.md):
* the circuits differ, and a cell of ours gives one constant.
.subckt TIELO_X1 LO VPWR VGND VPB VNB
XMP n1 n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN LO n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
.ends TIELO_X1
