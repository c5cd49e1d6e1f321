// an inverter driving a nand2, for the SDF that OpenSTA writes and reads back
module sdf_chain (a, b, y);
  input a;
  input b;
  output y;
  wire inverted;
  sky130_fd_sc_hd__inv_1 first (.A(a), .Y(inverted));
  sky130_fd_sc_hd__nand2_1 second (.A(inverted), .B(b), .Y(y));
endmodule
