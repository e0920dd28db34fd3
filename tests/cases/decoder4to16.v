// 4-to-16 decoder with enable, the decode circuit of the leakage study
module decoder4to16 (
    input  wire [3:0]  A,
    input  wire        EN,
    output wire [15:0] Y
);
    genvar i;
    generate
        for (i = 0; i < 16; i = i + 1) begin : row
            assign Y[i] = EN & (A == i);
        end
    endgenerate
endmodule
