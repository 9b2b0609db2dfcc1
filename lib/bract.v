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
    (A => X) = (0.1220879, 0.1492457);
    // B -> X: input transition 0.12 ns, load 0.003 pF
    (B => X) = (0.1198436, 0.1618996);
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
    (A1 => X) = (0.1252408, 0.1655586);
    // A2 -> X: input transition 0.12 ns, load 0.003 pF
    (A2 => X) = (0.1222173, 0.1899956);
    // B1 -> X: input transition 0.12 ns, load 0.003 pF
    (B1 => X) = (0.1001244, 0.1702835);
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
    (A1 => Y) = (0.1254468, 0.06616692);
    // A2 -> Y: input transition 0.12 ns, load 0.003 pF
    (A2 => Y) = (0.1467698, 0.06411573);
    // B1 -> Y: input transition 0.12 ns, load 0.003 pF
    (B1 => Y) = (0.1254829, 0.04278517);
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
    (A1 => Y) = (0.2706499, 0.0795829);
    // A2 -> Y: input transition 0.12 ns, load 0.003 pF
    (A2 => Y) = (0.2808807, 0.07587238);
    // B1 -> Y: input transition 0.12 ns, load 0.003 pF
    (B1 => Y) = (0.2239505, 0.07563637);
    // B2 -> Y: input transition 0.12 ns, load 0.003 pF
    (B2 => Y) = (0.2486538, 0.07336501);
    // C1 -> Y: input transition 0.12 ns, load 0.003 pF
    (C1 => Y) = (0.2046601, 0.05007571);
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
    (A1 => Y) = (0.1575557, 0.07654009);
    // A2 -> Y: input transition 0.12 ns, load 0.003 pF
    (A2 => Y) = (0.1749527, 0.07311276);
    // B1 -> Y: input transition 0.12 ns, load 0.003 pF
    (B1 => Y) = (0.1273446, 0.05742861);
    // B2 -> Y: input transition 0.12 ns, load 0.003 pF
    (B2 => Y) = (0.1436478, 0.05681982);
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
    (A1 => Y) = (0.2530404, 0.09549625);
    // A2 -> Y: input transition 0.12 ns, load 0.003 pF
    (A2 => Y) = (0.2877634, 0.09681224);
    // A3 -> Y: input transition 0.12 ns, load 0.003 pF
    (A3 => Y) = (0.3159457, 0.09400231);
    // B1 -> Y: input transition 0.12 ns, load 0.003 pF
    (B1 => Y) = (0.2540467, 0.07589572);
    // B2 -> Y: input transition 0.12 ns, load 0.003 pF
    (B2 => Y) = (0.2847142, 0.07343047);
    // C1 -> Y: input transition 0.12 ns, load 0.003 pF
    (C1 => Y) = (0.2315381, 0.05084109);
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
    (A1 => Y) = (0.1679619, 0.09429184);
    // A2 -> Y: input transition 0.12 ns, load 0.003 pF
    (A2 => Y) = (0.1869583, 0.0963538);
    // A3 -> Y: input transition 0.12 ns, load 0.003 pF
    (A3 => Y) = (0.2029327, 0.09437458);
    // B1 -> Y: input transition 0.12 ns, load 0.003 pF
    (B1 => Y) = (0.1491037, 0.05780379);
    // B2 -> Y: input transition 0.12 ns, load 0.003 pF
    (B2 => Y) = (0.1703936, 0.05751371);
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
    (A => X) = (0.09276821, 0.1436629);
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
    (A => Y) = (0.07288501, 0.03698991);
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
    (A => Y) = (0.05626595, 0.02456226);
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
    (A => Y) = (0.05172445, 0.02199766);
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
    (A => Y) = (0.07546044, 0.05089349);
    // B -> Y: input transition 0.12 ns, load 0.003 pF
    (B => Y) = (0.08464656, 0.05108237);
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
    (A => Y) = (0.0837795, 0.0664325);
    // B -> Y: input transition 0.12 ns, load 0.003 pF
    (B => Y) = (0.09376542, 0.06949807);
    // C -> Y: input transition 0.12 ns, load 0.003 pF
    (C => Y) = (0.1030687, 0.06808123);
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
    (A => Y) = (0.08398635, 0.07931228);
    // B -> Y: input transition 0.12 ns, load 0.003 pF
    (B => Y) = (0.09682735, 0.08666078);
    // C -> Y: input transition 0.12 ns, load 0.003 pF
    (C => Y) = (0.1036605, 0.08976272);
    // D -> Y: input transition 0.12 ns, load 0.003 pF
    (D => Y) = (0.1121956, 0.09156751);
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
    (A => Y) = (0.1126001, 0.04763182);
    // B -> Y: input transition 0.12 ns, load 0.003 pF
    (B => Y) = (0.1020239, 0.03969572);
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
    (A => Y) = (0.1699662, 0.05422518);
    // B -> Y: input transition 0.12 ns, load 0.003 pF
    (B => Y) = (0.1584855, 0.05282746);
    // C -> Y: input transition 0.12 ns, load 0.003 pF
    (C => Y) = (0.1297106, 0.04421682);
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
    (A1 => X) = (0.123977, 0.1749818);
    // A2 -> X: input transition 0.12 ns, load 0.003 pF
    (A2 => X) = (0.1110474, 0.1629586);
    // B1 -> X: input transition 0.12 ns, load 0.003 pF
    (B1 => X) = (0.1260825, 0.1186556);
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
    (A1 => Y) = (0.1331166, 0.06605627);
    // A2 -> Y: input transition 0.12 ns, load 0.003 pF
    (A2 => Y) = (0.1207987, 0.05584989);
    // B1 -> Y: input transition 0.12 ns, load 0.003 pF
    (B1 => Y) = (0.08188596, 0.06816534);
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
    (A1 => Y) = (0.2266655, 0.08984282);
    // A2 -> Y: input transition 0.12 ns, load 0.003 pF
    (A2 => Y) = (0.2136996, 0.08655624);
    // A3 -> Y: input transition 0.12 ns, load 0.003 pF
    (A3 => Y) = (0.184518, 0.07743622);
    // B1 -> Y: input transition 0.12 ns, load 0.003 pF
    (B1 => Y) = (0.1186007, 0.0884613);
    // B2 -> Y: input transition 0.12 ns, load 0.003 pF
    (B2 => Y) = (0.1067583, 0.07777929);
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
    (A => X) = (0.1094319, 0.2265564);
    // B -> X: input transition 0.12 ns, load 0.003 pF
    (B => X) = (0.1046869, 0.2178672);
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
    if (~B) (A => Y) = (0.1437731, 0.07165194);
    // A -> Y when B: input transition 0.12 ns, load 0.003 pF
    if (B) (A => Y) = (0.1084793, 0.1377304);
    // B -> Y when !A: input transition 0.12 ns, load 0.003 pF
    if (~A) (B => Y) = (0.1295721, 0.06354308);
    // B -> Y when A: input transition 0.12 ns, load 0.003 pF
    if (A) (B => Y) = (0.1077319, 0.1327184);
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
    if (~B) (A => X) = (0.153616, 0.1622962);
    // A -> X when B: input transition 0.12 ns, load 0.003 pF
    if (B) (A => X) = (0.1425481, 0.06787364);
    // B -> X when !A: input transition 0.12 ns, load 0.003 pF
    if (~A) (B => X) = (0.1335511, 0.1486188);
    // B -> X when A: input transition 0.12 ns, load 0.003 pF
    if (A) (B => X) = (0.1604347, 0.06557522);
  endspecify
endmodule
`endcelldefine
