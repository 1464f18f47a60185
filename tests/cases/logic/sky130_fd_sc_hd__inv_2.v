`timescale 1ns/1ps

module sky130_fd_sc_hd__inv_2 (A, Y);
    input A;
    output Y;

    assign Y = ~A;

    specify
        (A => Y) = (0.02, 0.015);
    endspecify
endmodule
