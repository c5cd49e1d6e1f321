// an inverter and a nand of the same input: y is always 1, so no vector sensitises a path
module contrary(a, y);
  input a;
  output y;
  wire n;
  small_inv u1 (
    .A(a),
    .Y(n)
  );
  small_nand2 u2 (
    .A(a),
    .B(n),
    .Y(y)
  );
endmodule
