// Two-to-four decoder with active-low outputs, enabled by either enable input.
module decoder (
    input  wire       a0,
    input  wire       a1,
    input  wire       en0,
    input  wire       en1,
    output wire [3:0] y_n
);

    wire en = en0 | en1;

    assign y_n[0] = ~(en & ~a1 & ~a0);
    assign y_n[1] = ~(en & ~a1 &  a0);
    assign y_n[2] = ~(en &  a1 & ~a0);
    assign y_n[3] = ~(en &  a1 &  a0);

endmodule
