// Damage case for extract/funcsim.py: an INV_X1 model that buffers instead of inverting.
`timescale 1ns / 1ps
module INV_X1 (input A, output Y);
  buf g0 (Y, A);
endmodule
