// gate netlist of map_adder_select.v whose carry out is inverted, for the proof
module adder_select (a, b, s, y, co);
    input [3:0] a;
    input [3:0] b;
    input [1:0] s;
    output y;
    output co;
    wire [4:0] sum = a + b;

    assign y = sum[s];
    assign co = ~sum[4];
endmodule
