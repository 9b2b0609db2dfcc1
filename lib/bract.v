// Bract cell models. Written by char/verilog.py from bract__tt_025C_1v80.lib; make verilog.
// Function: the cell's declaration (cells/<CELL>.spice `*@ function`) as a continuous
// assign, fully parenthesised (Liberty binds ! ^ & |, Verilog & ^ |).
// specify: one path per arc (every input -> the output); its delays are the Liberty's
// cell_rise / cell_fall of the timing group with that related_pin, at index_1[3],
// index_2[2] (0-based, the same entry for every arc: the input transition and output
// load given at each path), corner tt_025C_1v80.
// A non-unate input (an XOR's) has one conditional path per Liberty timing group, its
// condition the group's `when` (the side inputs' levels of that sense).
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
module AO21_X1 (
  input A1, input A2, input B1, output X
`ifdef USE_POWER_PINS
  , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
  assign X = ((A1 & A2) | B1);
  specify
    // A1 -> X: input transition 0.12 ns, load 0.003 pF
    (A1 => X) = (0.1252384, 0.165556);
    // A2 -> X: input transition 0.12 ns, load 0.003 pF
    (A2 => X) = (0.1222145, 0.189999);
    // B1 -> X: input transition 0.12 ns, load 0.003 pF
    (B1 => X) = (0.1001233, 0.1702877);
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
    (A1 => Y) = (0.1254471, 0.06616939);
    // A2 -> Y: input transition 0.12 ns, load 0.003 pF
    (A2 => Y) = (0.1467683, 0.06411644);
    // B1 -> Y: input transition 0.12 ns, load 0.003 pF
    (B1 => Y) = (0.1254834, 0.04278462);
  endspecify
endmodule
`endcelldefine

`celldefine
module AOI221_X1 (
  input A1, input A2, input B1, input B2, input C1, output Y
`ifdef USE_POWER_PINS
  , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
  assign Y = ~(((A1 & A2) | (B1 & B2)) | C1);
  specify
    // A1 -> Y: input transition 0.12 ns, load 0.003 pF
    (A1 => Y) = (0.2706487, 0.07958261);
    // A2 -> Y: input transition 0.12 ns, load 0.003 pF
    (A2 => Y) = (0.2808788, 0.07587222);
    // B1 -> Y: input transition 0.12 ns, load 0.003 pF
    (B1 => Y) = (0.2239472, 0.07563557);
    // B2 -> Y: input transition 0.12 ns, load 0.003 pF
    (B2 => Y) = (0.2486525, 0.07336322);
    // C1 -> Y: input transition 0.12 ns, load 0.003 pF
    (C1 => Y) = (0.2046619, 0.05007575);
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
    (A1 => Y) = (0.1575547, 0.07654222);
    // A2 -> Y: input transition 0.12 ns, load 0.003 pF
    (A2 => Y) = (0.1749514, 0.07311256);
    // B1 -> Y: input transition 0.12 ns, load 0.003 pF
    (B1 => Y) = (0.1273453, 0.05742793);
    // B2 -> Y: input transition 0.12 ns, load 0.003 pF
    (B2 => Y) = (0.1436493, 0.05681984);
  endspecify
endmodule
`endcelldefine

`celldefine
module AOI321_X1 (
  input A1, input A2, input A3, input B1, input B2, input C1, output Y
`ifdef USE_POWER_PINS
  , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
  assign Y = ~((((A1 & A2) & A3) | (B1 & B2)) | C1);
  specify
    // A1 -> Y: input transition 0.12 ns, load 0.003 pF
    (A1 => Y) = (0.253039, 0.09549761);
    // A2 -> Y: input transition 0.12 ns, load 0.003 pF
    (A2 => Y) = (0.2877601, 0.09681178);
    // A3 -> Y: input transition 0.12 ns, load 0.003 pF
    (A3 => Y) = (0.3159422, 0.09400258);
    // B1 -> Y: input transition 0.12 ns, load 0.003 pF
    (B1 => Y) = (0.2540453, 0.07589536);
    // B2 -> Y: input transition 0.12 ns, load 0.003 pF
    (B2 => Y) = (0.2847115, 0.07342911);
    // C1 -> Y: input transition 0.12 ns, load 0.003 pF
    (C1 => Y) = (0.2315392, 0.05084068);
  endspecify
endmodule
`endcelldefine

`celldefine
module AOI32_X1 (
  input A1, input A2, input A3, input B1, input B2, output Y
`ifdef USE_POWER_PINS
  , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
  assign Y = ~(((A1 & A2) & A3) | (B1 & B2));
  specify
    // A1 -> Y: input transition 0.12 ns, load 0.003 pF
    (A1 => Y) = (0.1679596, 0.09429289);
    // A2 -> Y: input transition 0.12 ns, load 0.003 pF
    (A2 => Y) = (0.1869576, 0.09635379);
    // A3 -> Y: input transition 0.12 ns, load 0.003 pF
    (A3 => Y) = (0.2029326, 0.09437338);
    // B1 -> Y: input transition 0.12 ns, load 0.003 pF
    (B1 => Y) = (0.1491057, 0.05780427);
    // B2 -> Y: input transition 0.12 ns, load 0.003 pF
    (B2 => Y) = (0.1703958, 0.05751236);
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
    (A => X) = (0.09276744, 0.1436603);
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
    (A => Y) = (0.07288591, 0.03699248);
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
    (A => Y) = (0.05626944, 0.02456416);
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
    (A => Y) = (0.05172397, 0.02199933);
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
    (A => Y) = (0.07546109, 0.05089388);
    // B -> Y: input transition 0.12 ns, load 0.003 pF
    (B => Y) = (0.08464696, 0.05108126);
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
    (A => Y) = (0.08377973, 0.06643354);
    // B -> Y: input transition 0.12 ns, load 0.003 pF
    (B => Y) = (0.09376603, 0.069497);
    // C -> Y: input transition 0.12 ns, load 0.003 pF
    (C => Y) = (0.1030696, 0.06807823);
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
    (A => Y) = (0.0839875, 0.07931297);
    // B -> Y: input transition 0.12 ns, load 0.003 pF
    (B => Y) = (0.09682893, 0.08665944);
    // C -> Y: input transition 0.12 ns, load 0.003 pF
    (C => Y) = (0.1036602, 0.08976057);
    // D -> Y: input transition 0.12 ns, load 0.003 pF
    (D => Y) = (0.1121967, 0.09156489);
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
    (A => Y) = (0.112599, 0.04763254);
    // B -> Y: input transition 0.12 ns, load 0.003 pF
    (B => Y) = (0.1020246, 0.03969672);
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
    (A => Y) = (0.16996, 0.05422623);
    // B -> Y: input transition 0.12 ns, load 0.003 pF
    (B => Y) = (0.1584792, 0.05282879);
    // C -> Y: input transition 0.12 ns, load 0.003 pF
    (C => Y) = (0.1297132, 0.04421649);
  endspecify
endmodule
`endcelldefine

`celldefine
module OA21_X1 (
  input A1, input A2, input B1, output X
`ifdef USE_POWER_PINS
  , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
  assign X = ((A1 | A2) & B1);
  specify
    // A1 -> X: input transition 0.12 ns, load 0.003 pF
    (A1 => X) = (0.1239757, 0.1749807);
    // A2 -> X: input transition 0.12 ns, load 0.003 pF
    (A2 => X) = (0.1110465, 0.1629578);
    // B1 -> X: input transition 0.12 ns, load 0.003 pF
    (B1 => X) = (0.126081, 0.1186566);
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
    (A1 => Y) = (0.1331155, 0.06605647);
    // A2 -> Y: input transition 0.12 ns, load 0.003 pF
    (A2 => Y) = (0.1207997, 0.05585021);
    // B1 -> Y: input transition 0.12 ns, load 0.003 pF
    (B1 => Y) = (0.08188549, 0.06816582);
  endspecify
endmodule
`endcelldefine

`celldefine
module OAI32_X1 (
  input A1, input A2, input A3, input B1, input B2, output Y
`ifdef USE_POWER_PINS
  , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
  assign Y = ~(((A1 | A2) | A3) & (B1 | B2));
  specify
    // A1 -> Y: input transition 0.12 ns, load 0.003 pF
    (A1 => Y) = (0.2266652, 0.08984241);
    // A2 -> Y: input transition 0.12 ns, load 0.003 pF
    (A2 => Y) = (0.2136992, 0.0865567);
    // A3 -> Y: input transition 0.12 ns, load 0.003 pF
    (A3 => Y) = (0.1845195, 0.07743469);
    // B1 -> Y: input transition 0.12 ns, load 0.003 pF
    (B1 => Y) = (0.1185997, 0.08846444);
    // B2 -> Y: input transition 0.12 ns, load 0.003 pF
    (B2 => Y) = (0.1067591, 0.07778079);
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

`celldefine
module XNOR2_X1 (
  input A, input B, output Y
`ifdef USE_POWER_PINS
  , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
  assign Y = ~(A ^ B);
  specify
    // A -> Y when !B: input transition 0.12 ns, load 0.003 pF
    if (~B) (A => Y) = (0.1437722, 0.07165184);
    // A -> Y when B: input transition 0.12 ns, load 0.003 pF
    if (B) (A => Y) = (0.1084784, 0.1377299);
    // B -> Y when !A: input transition 0.12 ns, load 0.003 pF
    if (~A) (B => Y) = (0.1295742, 0.06354204);
    // B -> Y when A: input transition 0.12 ns, load 0.003 pF
    if (A) (B => Y) = (0.1077315, 0.1327188);
  endspecify
endmodule
`endcelldefine

`celldefine
module XOR2_X1 (
  input A, input B, output X
`ifdef USE_POWER_PINS
  , inout VPWR, inout VGND, inout VPB, inout VNB
`endif
);
  assign X = (A ^ B);
  specify
    // A -> X when !B: input transition 0.12 ns, load 0.003 pF
    if (~B) (A => X) = (0.1536179, 0.162296);
    // A -> X when B: input transition 0.12 ns, load 0.003 pF
    if (B) (A => X) = (0.1425478, 0.06787507);
    // B -> X when !A: input transition 0.12 ns, load 0.003 pF
    if (~A) (B => X) = (0.1335506, 0.1486184);
    // B -> X when A: input transition 0.12 ns, load 0.003 pF
    if (A) (B => X) = (0.1604308, 0.06557568);
  endspecify
endmodule
`endcelldefine
