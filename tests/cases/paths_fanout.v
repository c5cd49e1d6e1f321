// n drives two inverters, so the path through either loads n with the other one's A
module fanout (a, y, z);
  input a;
  output y;
  output z;
  wire n;
  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n));
  sky130_fd_sc_hd__inv_1 u2 (.A(n), .Y(y));
  sky130_fd_sc_hd__inv_1 u3 (.A(n), .Y(z));
endmodule
