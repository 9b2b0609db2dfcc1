// One INV_X1 between two ports: the path the STA check reports (char/sta_check.py).
module inv1 (a, y);
  input a;
  output y;
  INV_X1 u1 (.A(a), .Y(y));
endmodule
