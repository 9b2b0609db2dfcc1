// const_out: a design with constant outputs, for the synthesis's tie rule (flow/synth.py
// hilomap(); flow/synth_damage.py synth): each constant output must reach its port through the
// library's tie cell of that value, or be refused while the library declares none.
module const_out (a, b, y, one, zero);
  input  a;
  input  b;
  output y;
  output one;
  output zero;
  assign y    = a & b;
  assign one  = 1'b1;
  assign zero = 1'b0;
endmodule
