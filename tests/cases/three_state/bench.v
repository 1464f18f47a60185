`timescale 1ns/1ps

// Steps fw_ebuf_test through every edge of A and TE_B, then times Z after each edge of TE_B
module bench;
    reg A = 0;
    reg TE_B = 0;
    wire Z;
    reg [1:0] steps [0:7];
    integer step;
    integer errors = 0;
    realtime start;

    fw_ebuf_test buffer (.A(A), .TE_B(TE_B), .Z(Z));

    initial begin
        // {TE_B, A}: one Gray cycle each way gives each input both edges in both states of the other
        steps[0] = 2'b01; steps[1] = 2'b11; steps[2] = 2'b10; steps[3] = 2'b00;
        steps[4] = 2'b10; steps[5] = 2'b11; steps[6] = 2'b01; steps[7] = 2'b00;
        #1;
        for (step = 0; step < 8; step = step + 1) begin
            {TE_B, A} = steps[step];
            #1;
            if (TE_B ? Z !== 1'bz : Z !== A) begin
                errors = errors + 1;
                $display("TE_B %b A %b: Z is %b", TE_B, A, Z);
            end
        end
        $display("steps 8 errors %0d", errors);

        // Enable and disable edges, with A high and then low
        A = 1;
        TE_B = 1;
        #1 start = $realtime;
        TE_B = 0;
        @(Z) $display("z to 1: Z %b after %.4f", Z, $realtime - start);
        #1 start = $realtime;
        TE_B = 1;
        @(Z) $display("1 to z: Z %b after %.4f", Z, $realtime - start);
        #1 A = 0;
        #1 start = $realtime;
        TE_B = 0;
        @(Z) $display("z to 0: Z %b after %.4f", Z, $realtime - start);
        #1 start = $realtime;
        TE_B = 1;
        @(Z) $display("0 to z: Z %b after %.4f", Z, $realtime - start);
        $finish;
    end
endmodule
