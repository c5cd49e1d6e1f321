// the sum bit comes from a cell that the library does not hold
(* blackbox *)
module outside_xor2 (input A, input B, output X);
endmodule

module outside (
    input  a,
    input  b,
    input  c,
    output y,
    output z
);
    outside_xor2 u0 (.A(a), .B(b), .X(y));
    assign z = ~(a & c);
endmodule
