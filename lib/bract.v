// Bract cell models. Written by char/verilog.py from bract__tt_025C_1v80.lib; make verilog.
// specify delays: the Liberty's cell_rise / cell_fall at index_1[3], index_2[2]
// (0-based: the input transition and output load given at each path), corner tt_025C_1v80.
// Supply pins exist only with `define USE_POWER_PINS; the logic does not use them.
`timescale 1ns / 1ps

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
  not g0 (Y, A);
  specify
    // A -> Y: input transition 0.12 ns, load 0.003 pF
    (A => Y) = (0.0748769, 0.0386281);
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
