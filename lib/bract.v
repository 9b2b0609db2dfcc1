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
module AND2_X1 (
  input A, input B, output X
`ifdef USE_POWER_PINS
  , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
  assign X = (A & B);
  specify
    // A -> X: input transition 0.12 ns, load 0.003 pF
    (A => X) = (0.1220854, 0.1492437);
    // B -> X: input transition 0.12 ns, load 0.003 pF
    (B => X) = (0.1198419, 0.1618992);
  endspecify
endmodule
`endcelldefine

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
module AOI22_X1 (
  input A1, input A2, input B1, input B2, output Y
`ifdef USE_POWER_PINS
  , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
  assign Y = ~((A1 & A2) | (B1 & B2));
  specify
    // A1 -> Y: input transition 0.12 ns, load 0.003 pF
    (A1 => Y) = (0.1575547, 0.0765422);
    // A2 -> Y: input transition 0.12 ns, load 0.003 pF
    (A2 => Y) = (0.1749514, 0.0731126);
    // B1 -> Y: input transition 0.12 ns, load 0.003 pF
    (B1 => Y) = (0.1273453, 0.0574279);
    // B2 -> Y: input transition 0.12 ns, load 0.003 pF
    (B2 => Y) = (0.1436493, 0.0568198);
  endspecify
endmodule
`endcelldefine

`celldefine
module BUF_X1 (
  input A, output X
`ifdef USE_POWER_PINS
  , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
  assign X = A;
  specify
    // A -> X: input transition 0.12 ns, load 0.003 pF
    (A => X) = (0.0927674, 0.1436603);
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
module INV_X2 (
  input A, output Y
`ifdef USE_POWER_PINS
  , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
  assign Y = ~A;
  specify
    // A -> Y: input transition 0.12 ns, load 0.003 pF
    (A => Y) = (0.0562694, 0.0245642);
  endspecify
endmodule
`endcelldefine

`celldefine
module INV_X4 (
  input A, output Y
`ifdef USE_POWER_PINS
  , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
  assign Y = ~A;
  specify
    // A -> Y: input transition 0.12 ns, load 0.003 pF
    (A => Y) = (0.051724, 0.0219993);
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
module NAND3_X1 (
  input A, input B, input C, output Y
`ifdef USE_POWER_PINS
  , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
  assign Y = ~((A & B) & C);
  specify
    // A -> Y: input transition 0.12 ns, load 0.003 pF
    (A => Y) = (0.0837797, 0.0664335);
    // B -> Y: input transition 0.12 ns, load 0.003 pF
    (B => Y) = (0.093766, 0.069497);
    // C -> Y: input transition 0.12 ns, load 0.003 pF
    (C => Y) = (0.1030696, 0.0680782);
  endspecify
endmodule
`endcelldefine

`celldefine
module NAND4_X1 (
  input A, input B, input C, input D, output Y
`ifdef USE_POWER_PINS
  , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
  assign Y = ~(((A & B) & C) & D);
  specify
    // A -> Y: input transition 0.12 ns, load 0.003 pF
    (A => Y) = (0.0839875, 0.079313);
    // B -> Y: input transition 0.12 ns, load 0.003 pF
    (B => Y) = (0.0968289, 0.0866594);
    // C -> Y: input transition 0.12 ns, load 0.003 pF
    (C => Y) = (0.1036602, 0.0897606);
    // D -> Y: input transition 0.12 ns, load 0.003 pF
    (D => Y) = (0.1121967, 0.0915649);
  endspecify
endmodule
`endcelldefine

`celldefine
module NOR2_X1 (
  input A, input B, output Y
`ifdef USE_POWER_PINS
  , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
  assign Y = ~(A | B);
  specify
    // A -> Y: input transition 0.12 ns, load 0.003 pF
    (A => Y) = (0.112599, 0.0476325);
    // B -> Y: input transition 0.12 ns, load 0.003 pF
    (B => Y) = (0.1020246, 0.0396967);
  endspecify
endmodule
`endcelldefine

`celldefine
module NOR3_X1 (
  input A, input B, input C, output Y
`ifdef USE_POWER_PINS
  , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
  assign Y = ~((A | B) | C);
  specify
    // A -> Y: input transition 0.12 ns, load 0.003 pF
    (A => Y) = (0.16996, 0.0542262);
    // B -> Y: input transition 0.12 ns, load 0.003 pF
    (B => Y) = (0.1584792, 0.0528288);
    // C -> Y: input transition 0.12 ns, load 0.003 pF
    (C => Y) = (0.1297132, 0.0442165);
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
module OR2_X1 (
  input A, input B, output X
`ifdef USE_POWER_PINS
  , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
  assign X = (A | B);
  specify
    // A -> X: input transition 0.12 ns, load 0.003 pF
    (A => X) = (0.1094315, 0.2265552);
    // B -> X: input transition 0.12 ns, load 0.003 pF
    (B => X) = (0.104687, 0.2178666);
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
