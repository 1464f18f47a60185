`timescale 1ns/1ps

module fw_noop (A, Z);
    input A;
    output Z;

    assign Z = A;

    specify
        (A => Z) = (0.02, 0.015);
    endspecify
endmodule
