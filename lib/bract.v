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
    (A => X) = (0.1221029, 0.1492254);
    // B -> X: input transition 0.12 ns, load 0.003 pF
    (B => X) = (0.1198585, 0.1618855);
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
    (A1 => X) = (0.1252561, 0.1655641);
    // A2 -> X: input transition 0.12 ns, load 0.003 pF
    (A2 => X) = (0.1222394, 0.189989);
    // B1 -> X: input transition 0.12 ns, load 0.003 pF
    (B1 => X) = (0.1001319, 0.1702737);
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
    (A1 => Y) = (0.1254757, 0.06615939);
    // A2 -> Y: input transition 0.12 ns, load 0.003 pF
    (A2 => Y) = (0.1467819, 0.06411321);
    // B1 -> Y: input transition 0.12 ns, load 0.003 pF
    (B1 => Y) = (0.125462, 0.04278602);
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
    (A1 => Y) = (0.270664, 0.07956485);
    // A2 -> Y: input transition 0.12 ns, load 0.003 pF
    (A2 => Y) = (0.2808904, 0.07586677);
    // B1 -> Y: input transition 0.12 ns, load 0.003 pF
    (B1 => Y) = (0.2239732, 0.07563781);
    // B2 -> Y: input transition 0.12 ns, load 0.003 pF
    (B2 => Y) = (0.2486559, 0.07337309);
    // C1 -> Y: input transition 0.12 ns, load 0.003 pF
    (C1 => Y) = (0.2046451, 0.05007514);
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
    (A1 => Y) = (0.1575635, 0.0765253);
    // A2 -> Y: input transition 0.12 ns, load 0.003 pF
    (A2 => Y) = (0.1749548, 0.07311021);
    // B1 -> Y: input transition 0.12 ns, load 0.003 pF
    (B1 => Y) = (0.127325, 0.05743245);
    // B2 -> Y: input transition 0.12 ns, load 0.003 pF
    (B2 => Y) = (0.143633, 0.05682759);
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
    (A1 => Y) = (0.2530727, 0.09548076);
    // A2 -> Y: input transition 0.12 ns, load 0.003 pF
    (A2 => Y) = (0.2877899, 0.09681192);
    // A3 -> Y: input transition 0.12 ns, load 0.003 pF
    (A3 => Y) = (0.3159741, 0.09400019);
    // B1 -> Y: input transition 0.12 ns, load 0.003 pF
    (B1 => Y) = (0.2540724, 0.07589673);
    // B2 -> Y: input transition 0.12 ns, load 0.003 pF
    (B2 => Y) = (0.2847374, 0.07344048);
    // C1 -> Y: input transition 0.12 ns, load 0.003 pF
    (C1 => Y) = (0.2315369, 0.05084342);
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
    (A1 => Y) = (0.1679657, 0.09427593);
    // A2 -> Y: input transition 0.12 ns, load 0.003 pF
    (A2 => Y) = (0.1869641, 0.09634697);
    // A3 -> Y: input transition 0.12 ns, load 0.003 pF
    (A3 => Y) = (0.202931, 0.09437093);
    // B1 -> Y: input transition 0.12 ns, load 0.003 pF
    (B1 => Y) = (0.1490897, 0.0578047);
    // B2 -> Y: input transition 0.12 ns, load 0.003 pF
    (B2 => Y) = (0.1703735, 0.05751905);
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
    (A => X) = (0.09277519, 0.1436468);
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
    (A => Y) = (0.07287058, 0.03696661);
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
    (A => Y) = (0.0562608, 0.02455001);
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
    (A => Y) = (0.05173217, 0.02199328);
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
    (A => Y) = (0.0754548, 0.0508779);
    // B -> Y: input transition 0.12 ns, load 0.003 pF
    (B => Y) = (0.0846287, 0.0510815);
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
    (A => Y) = (0.08376712, 0.06641203);
    // B -> Y: input transition 0.12 ns, load 0.003 pF
    (B => Y) = (0.09375639, 0.06949939);
    // C -> Y: input transition 0.12 ns, load 0.003 pF
    (C => Y) = (0.1030529, 0.06809847);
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
    (A => Y) = (0.08397816, 0.07930115);
    // B -> Y: input transition 0.12 ns, load 0.003 pF
    (B => Y) = (0.09681231, 0.08665887);
    // C -> Y: input transition 0.12 ns, load 0.003 pF
    (C => Y) = (0.1036489, 0.08977378);
    // D -> Y: input transition 0.12 ns, load 0.003 pF
    (D => Y) = (0.1121753, 0.09157771);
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
    (A => Y) = (0.1126023, 0.04761202);
    // B -> Y: input transition 0.12 ns, load 0.003 pF
    (B => Y) = (0.1020217, 0.03968531);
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
    (A => Y) = (0.1700054, 0.05420253);
    // B -> Y: input transition 0.12 ns, load 0.003 pF
    (B => Y) = (0.1585034, 0.05280899);
    // C -> Y: input transition 0.12 ns, load 0.003 pF
    (C => Y) = (0.1296949, 0.0441994);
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
    (A1 => X) = (0.1239928, 0.174989);
    // A2 -> X: input transition 0.12 ns, load 0.003 pF
    (A2 => X) = (0.111052, 0.1629522);
    // B1 -> X: input transition 0.12 ns, load 0.003 pF
    (B1 => X) = (0.1260896, 0.1186499);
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
    (A1 => Y) = (0.1331166, 0.06605246);
    // A2 -> Y: input transition 0.12 ns, load 0.003 pF
    (A2 => Y) = (0.1207792, 0.05584993);
    // B1 -> Y: input transition 0.12 ns, load 0.003 pF
    (B1 => Y) = (0.08188282, 0.06814805);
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
    (A1 => Y) = (0.2266698, 0.08984294);
    // A2 -> Y: input transition 0.12 ns, load 0.003 pF
    (A2 => Y) = (0.2137007, 0.08655506);
    // A3 -> Y: input transition 0.12 ns, load 0.003 pF
    (A3 => Y) = (0.1845041, 0.07743285);
    // B1 -> Y: input transition 0.12 ns, load 0.003 pF
    (B1 => Y) = (0.1186066, 0.08843702);
    // B2 -> Y: input transition 0.12 ns, load 0.003 pF
    (B2 => Y) = (0.1067514, 0.07776103);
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
    (A => X) = (0.1094357, 0.22655);
    // B -> X: input transition 0.12 ns, load 0.003 pF
    (B => X) = (0.104686, 0.2178586);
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
    if (~B) (A => Y) = (0.1437709, 0.0716513);
    // A -> Y when B: input transition 0.12 ns, load 0.003 pF
    if (B) (A => Y) = (0.1084837, 0.1377356);
    // B -> Y when !A: input transition 0.12 ns, load 0.003 pF
    if (~A) (B => Y) = (0.1295589, 0.06354559);
    // B -> Y when A: input transition 0.12 ns, load 0.003 pF
    if (A) (B => Y) = (0.1077332, 0.1327188);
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
    if (~B) (A => X) = (0.1536293, 0.1623007);
    // A -> X when B: input transition 0.12 ns, load 0.003 pF
    if (B) (A => X) = (0.1425476, 0.06785388);
    // B -> X when !A: input transition 0.12 ns, load 0.003 pF
    if (~A) (B => X) = (0.1335568, 0.148616);
    // B -> X when A: input transition 0.12 ns, load 0.003 pF
    if (A) (B => X) = (0.1604556, 0.06556938);
  endspecify
endmodule
`endcelldefine
