// 4-bit adder whose sum bits feed a 4-to-1 select
module adder_select (
    input  [3:0] a,
    input  [3:0] b,
    input  [1:0] s,
    output       y,
    output       co
);
    wire [4:0] sum = a + b;

    assign y = sum[s];
    assign co = sum[4];
endmodule
