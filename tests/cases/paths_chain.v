// two stand-in buffers in a chain, for the timed path tests
module chain(a, y);
  input a;
  output y;
  wire n;
  small_buf u1 (
    .A(a),
    .Y(n)
  );
  small_buf u2 (
    .A(n),
    .Y(y)
  );
endmodule
