// alu16: the routed block's design, combinational, written for Bract.
// Mapped by flow/synth.py onto the library's logic cells (or the nearest kit hs cell of each).
//
//   s, cout, ovf   a + b (sub = 0) or a - b (sub = 1, as a + ~b + 1): 16-bit result,
//                  carry out (for a subtraction: 1 = no borrow), two's-complement overflow
//   eq, lt, gt     a against b, unsigned (sgn = 0) or two's complement (sgn = 1)
//   par            even parity of s (1 when s holds an odd number of ones)
//   lead, nz       priority encoder on s: the index of its highest one (0 when s = 0),
//                  nz = 1 when s is not zero
//   r              a rotated left by b[2:0] (a barrel rotator, three stages of 2:1 selects)
//
// Every output depends on the inputs (no constant output, no output wired to an input).
module alu16 (a, b, sub, sgn, s, cout, ovf, eq, lt, gt, par, lead, nz, r);
  input  [15:0] a;
  input  [15:0] b;
  input         sub;
  input         sgn;
  output [15:0] s;
  output        cout;
  output        ovf;
  output        eq;
  output        lt;
  output        gt;
  output        par;
  output [3:0]  lead;
  output        nz;
  output [15:0] r;

  // adder / subtractor
  wire [15:0] bx = b ^ {16{sub}};
  wire [16:0] sum = {1'b0, a} + {1'b0, bx} + {16'b0, sub};
  assign s    = sum[15:0];
  assign cout = sum[16];
  assign ovf  = (a[15] == bx[15]) & (s[15] != a[15]);

  // comparator: the sign bits swap roles when sgn = 1 (flip them, compare unsigned)
  wire [15:0] ac = {a[15] ^ sgn, a[14:0]};
  wire [15:0] bc = {b[15] ^ sgn, b[14:0]};
  assign eq = (a == b);
  assign lt = (ac < bc);
  assign gt = (ac > bc);

  // parity of the result
  assign par = ^s;

  // priority encoder: highest one of s
  reg [3:0] hi;
  integer i;
  always @* begin
    hi = 4'd0;
    for (i = 0; i < 16; i = i + 1)
      if (s[i]) hi = i[3:0];
  end
  assign lead = hi;
  assign nz   = |s;

  // rotator: a left by b[2:0], one stage per bit of the amount
  wire [15:0] r1 = b[0] ? {a[14:0], a[15]}     : a;
  wire [15:0] r2 = b[1] ? {r1[13:0], r1[15:14]} : r1;
  assign r       = b[2] ? {r2[11:0], r2[15:12]} : r2;
endmodule
