// Decoder with registered outputs: the flip-flops have no cell in an acleak Liberty
module decoder4to16 (
    input  wire        CLK,
    input  wire [3:0]  A,
    input  wire        EN,
    output reg  [15:0] Y
);
    always @(posedge CLK)
        Y <= EN ? (16'd1 << A) : 16'd0;
endmodule
