// a register with an enable, which the combinational library cannot take
module register (
    input  clk,
    input  en,
    input  d,
    output reg q
);
    always @(posedge clk)
        if (en)
            q <= d;
endmodule
