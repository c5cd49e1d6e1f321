// one buffer between two ports, for the slew limits of the written library
module sta_limits_buffer (a, y);
  input a;
  output y;
  sky130_fd_sc_hd__buf_8 driver (.A(a), .X(y));
endmodule
