// Bract cell models. Written by char/verilog.py from bract__tt_025C_1v80.lib; make verilog.
// Function: the cell's declaration (cells/<CELL>.spice `*@ function`) as a continuous
// assign, fully parenthesised (Liberty binds ! ^ & |, Verilog & ^ |).
// specify: one path per arc (every input -> the output); its delays are the Liberty's
// cell_rise / cell_fall of the timing group with that related_pin, at index_1[3],
// index_2[2] (0-based, the same entry for every arc: the input transition and output
// load given at each path), corner tt_025C_1v80.
// Supply pins exist only with `define USE_POWER_PINS; the logic does not use them.
`timescale 1ns / 1ps

`celldefine
module AOI21_X1 (
  input A1, input A2, input B1, output Y
`ifdef USE_POWER_PINS
  , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
  assign Y = ~((A1 & A2) | B1);
  specify
    // A1 -> Y: input transition 0.12 ns, load 0.003 pF
    (A1 => Y) = (0.1254471, 0.0661694);
    // A2 -> Y: input transition 0.12 ns, load 0.003 pF
    (A2 => Y) = (0.1467683, 0.0641164);
    // B1 -> Y: input transition 0.12 ns, load 0.003 pF
    (B1 => Y) = (0.1254834, 0.0427846);
  endspecify
endmodule
`endcelldefine

`celldefine
module FILL1 (
`ifdef USE_POWER_PINS
  inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
endmodule
`endcelldefine

`celldefine
module FILL2 (
`ifdef USE_POWER_PINS
  inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
endmodule
`endcelldefine

`celldefine
module FILL4 (
`ifdef USE_POWER_PINS
  inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
endmodule
`endcelldefine

`celldefine
module INV_X1 (
  input A, output Y
`ifdef USE_POWER_PINS
  , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
  assign Y = ~A;
  specify
    // A -> Y: input transition 0.12 ns, load 0.003 pF
    (A => Y) = (0.0728859, 0.0369925);
  endspecify
endmodule
`endcelldefine

`celldefine
module NAND2_X1 (
  input A, input B, output Y
`ifdef USE_POWER_PINS
  , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
  assign Y = ~(A & B);
  specify
    // A -> Y: input transition 0.12 ns, load 0.003 pF
    (A => Y) = (0.0754611, 0.0508939);
    // B -> Y: input transition 0.12 ns, load 0.003 pF
    (B => Y) = (0.084647, 0.0510813);
  endspecify
endmodule
`endcelldefine

`celldefine
module OAI21_X1 (
  input A1, input A2, input B1, output Y
`ifdef USE_POWER_PINS
  , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
  assign Y = ~((A1 | A2) & B1);
  specify
    // A1 -> Y: input transition 0.12 ns, load 0.003 pF
    (A1 => Y) = (0.1331155, 0.0660565);
    // A2 -> Y: input transition 0.12 ns, load 0.003 pF
    (A2 => Y) = (0.1207997, 0.0558502);
    // B1 -> Y: input transition 0.12 ns, load 0.003 pF
    (B1 => Y) = (0.0818855, 0.0681658);
  endspecify
endmodule
`endcelldefine

`celldefine
module TAP (
`ifdef USE_POWER_PINS
  inout VPWR, inout VGND
`endif
);
endmodule
`endcelldefine

`celldefine
module TIEHI_X1 (
  output HI
`ifdef USE_POWER_PINS
  , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
  assign HI = 1'b1;
endmodule
`endcelldefine

`celldefine
module TIELO_X1 (
  output LO
`ifdef USE_POWER_PINS
  , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
  assign LO = 1'b0;
endmodule
`endcelldefine
