`timescale 1ns/1ps

module fw_invw10_serp2880 (A, B, Y);
    input A;
    input B;
    output Y;

    assign Y = ~(A & B);
endmodule
