// Two-bit ripple-carry adder, whose carry reconverges with the operands in the upper sum bit.
module adder (
    input  wire [1:0] a,
    input  wire [1:0] b,
    input  wire       ci,
    output wire [1:0] s,
    output wire       co
);

    assign {co, s} = a + b + ci;

endmodule
