// five nands, each of a signal and its buffered copy: 32 paths from a to y, every one
// false because the other input of each nand moves with the path
module all_false(a, y);
  input a;
  output y;
  wire x1, x2, x3, x4, d0, d1, d2, d3, d4;
  small_buf b0 (
    .A(a),
    .Y(d0)
  );
  small_nand2 g0 (
    .A(a),
    .B(d0),
    .Y(x1)
  );
  small_buf b1 (
    .A(x1),
    .Y(d1)
  );
  small_nand2 g1 (
    .A(x1),
    .B(d1),
    .Y(x2)
  );
  small_buf b2 (
    .A(x2),
    .Y(d2)
  );
  small_nand2 g2 (
    .A(x2),
    .B(d2),
    .Y(x3)
  );
  small_buf b3 (
    .A(x3),
    .Y(d3)
  );
  small_nand2 g3 (
    .A(x3),
    .B(d3),
    .Y(x4)
  );
  small_buf b4 (
    .A(x4),
    .Y(d4)
  );
  small_nand2 g4 (
    .A(x4),
    .B(d4),
    .Y(y)
  );
endmodule
