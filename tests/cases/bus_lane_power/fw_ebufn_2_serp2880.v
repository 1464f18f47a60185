`timescale 1ns/1ps

module fw_ebufn_2_serp2880 (A, TE_B, Z);
    input A;
    input TE_B;
    output Z;

    assign Z = TE_B ? 1'bz : A;

    specify
        (A => Z) = (0.6, 0.7);
        (TE_B => Z) = (0.1, 0.1, 0.1, 0.1, 0.1, 0.1);
    endspecify
endmodule
