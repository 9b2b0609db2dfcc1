// crcchk: the second routed block's design, combinational, written for Bract: one step of a
// frame checker that takes a byte per step. Mapped by flow/synth.py onto the library's logic
// cells (or the nearest kit hs cell of each); its spec section is flow/spec.toml [blocks.crcchk].
//
//   crc_out     CRC-16/CCITT (polynomial 0x1021, MSB first) of crc_in advanced by the byte d
//   sum_out     16-bit ones' complement sum (the Internet checksum) of sum_in and the byte d in
//               the lane hi selects (hi = 1: the high byte of the 16-bit word), end-around carry
//   crc_ok      crc_out equal to the expected value exp (the frame's check word)
//   sum_ok      sum_out equal to 16'hffff (a ones' complement sum over a frame with its checksum)
//   len_out     the byte count len_in + 1 (wraps at 255); len_lt: len_in < max_len, unsigned
//   last_out    the frame's last-byte flag last passed on to the next stage unchanged
//   id          the unit's constant identifier 4'b1010 (a constant output: the tie cells)
//   good        the frame ends here and checks: the last byte and its check right (the CRC
//               when chk = 1, the checksum when chk = 0)
//   drop_n      low when the byte is dropped: the last byte while en and chk are set, or an
//               abort while the next stage is ready
//   stall_n     low when the next stage must wait: the last byte, an abort or the high lane
//               while en is set or the next stage is ready
//   busy        en or chk
//
// Every output but last_out and id depends on the inputs through logic. drop_n and stall_n are
// the and-or-invert and or-and-invert forms over five inputs (3 + 2), busy an or of two: the
// shapes of the library's AOI32, OAI32 and OR2 cells, for ABC to find (flow/README.md).
module crcchk (d, hi, crc_in, sum_in, exp, len_in, max_len, last, en, chk, abort, ready,
               crc_out, sum_out, crc_ok, sum_ok, len_out, len_lt, last_out, id,
               good, drop_n, stall_n, busy);
  input  [7:0]  d;
  input         hi;
  input  [15:0] crc_in;
  input  [15:0] sum_in;
  input  [15:0] exp;
  input  [7:0]  len_in;
  input  [7:0]  max_len;
  input         last;
  input         en;
  input         chk;
  input         abort;
  input         ready;
  output [15:0] crc_out;
  output [15:0] sum_out;
  output        crc_ok;
  output        sum_ok;
  output [7:0]  len_out;
  output        len_lt;
  output        last_out;
  output [3:0]  id;
  output        good;
  output        drop_n;
  output        stall_n;
  output        busy;

  // CRC-16/CCITT, eight bit steps of the shift register, the data byte MSB first
  reg [15:0] c;
  integer i;
  always @* begin
    c = crc_in;
    for (i = 7; i >= 0; i = i - 1)
      c = {c[14:0], 1'b0} ^ ((c[15] ^ d[i]) ? 16'h1021 : 16'h0000);
  end
  assign crc_out = c;
  assign crc_ok  = (c == exp);

  // ones' complement sum, the byte in the lane hi selects
  wire [15:0] w = hi ? {d, 8'h00} : {8'h00, d};
  // end-around carry: the sum and the sum plus one side by side, the carry out picks one
  wire [16:0] s0 = {1'b0, sum_in} + {1'b0, w};
  wire [15:0] s1 = sum_in + w + 16'd1;
  assign sum_out = s0[16] ? s1 : s0[15:0];
  assign sum_ok  = &sum_out;

  // byte count and its limit
  assign len_out = len_in + 8'd1;
  assign len_lt  = (len_in < max_len);

  // frame status
  assign good    = last & (chk | sum_ok) & (crc_ok | ~chk);
  assign drop_n  = ~((last & en & chk) | (abort & ready));
  assign stall_n = ~((last | abort | hi) & (en | ready));
  assign busy    = en | chk;

  assign last_out = last;
  assign id       = 4'b1010;
endmodule
