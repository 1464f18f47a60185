// Four drivers share one bus net; each has its own data input and active-low output enable.
module tribus4 (
    input  wire [3:0] d,
    (* bus_enable *)
    input  wire [3:0] oe_n,
    output wire       bus
);

    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : driver
            assign bus = oe_n[i] ? 1'bz : d[i];
        end
    endgenerate

endmodule
