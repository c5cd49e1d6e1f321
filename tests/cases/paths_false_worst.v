// y is a nand of a and its inverse, so both paths to y are false; the path from c to z
// lies between them in delay and is the first true path of every kind
module false_worst(a, c, y, z);
  input a;
  input c;
  output y;
  output z;
  wire n1, n2, n3, m, q1, q2;
  small_buf u1 (
    .A(a),
    .Y(n1)
  );
  small_buf u2 (
    .A(n1),
    .Y(n2)
  );
  small_buf u3 (
    .A(n2),
    .Y(n3)
  );
  small_inv u4 (
    .A(a),
    .Y(m)
  );
  small_nand2 u5 (
    .A(n3),
    .B(m),
    .Y(y)
  );
  small_buf v1 (
    .A(c),
    .Y(q1)
  );
  small_buf v2 (
    .A(q1),
    .Y(q2)
  );
  small_buf v3 (
    .A(q2),
    .Y(z)
  );
endmodule
