module bus4 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       sel,
    output wire [3:0] a_bar,
    output wire [3:0] y
);

    assign a_bar = ~a;
    assign y = sel ? a_bar : b;

endmodule
