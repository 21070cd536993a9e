// Dither accumulator trace

`timescale 1ns / 1ps

module dither_tb;

    logic div16 = 1'b0;
    logic reset_n = 1'b1;
    logic enable = 1'b0;
    logic [4:0] fraction = 5'd0;
    logic carry;
    logic [15:0] lfsr = 16'hace1;

    dither dut (.div16(div16), .reset_n(reset_n), .enable(enable), .fraction(fraction), .carry(carry));

    always #3.25 div16 = ~div16;

    // Set the inputs away from the edge, then print them with the state after it
    task automatic clock(input logic next_enable, input logic [4:0] next_fraction);
        @(negedge div16);
        enable = next_enable;
        fraction = next_fraction;
        @(posedge div16);
        #0.5;
        $display("clock %0d %0d %0d %0d %0d", reset_n, enable, fraction, carry, dut.residue);
    endtask

    // Assert reset between edges, print the state at once and at the next edge
    task automatic reset_between_edges(input logic next_enable, input logic [4:0] next_fraction);
        @(negedge div16);
        enable = next_enable;
        fraction = next_fraction;
        #1.0;
        reset_n = 1'b0;
        #0.1;
        $display("reset %0d %0d", carry, dut.residue);
        @(posedge div16);
        #0.5;
        $display("clock %0d %0d %0d %0d %0d", reset_n, enable, fraction, carry, dut.residue);
    endtask

    task automatic release_between_edges(input logic next_enable, input logic [4:0] next_fraction);
        @(negedge div16);
        enable = next_enable;
        fraction = next_fraction;
        #1.0;
        reset_n = 1'b1;
        @(posedge div16);
        #0.5;
        $display("clock %0d %0d %0d %0d %0d", reset_n, enable, fraction, carry, dut.residue);
    endtask

    initial begin
        // Assert reset before the first edge, clock once in reset, release
        reset_between_edges(1'b1, 5'd7);
        clock(1'b1, 5'd7);
        release_between_edges(1'b1, 5'd7);

        // Hold every fraction for 40 clocks
        for (int value = 0; value < 32; value++)
            repeat (40) clock(1'b1, value[4:0]);

        // Toggle enable under changing fractions
        for (int index = 0; index < 200; index++)
            clock((index % 5) != 2, 5'((index * 13 + 3) % 32));

        // Drive a pseudo-random mix from a fixed LFSR
        repeat (600) begin
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            clock(lfsr[7:5] != 3'd0, lfsr[4:0]);
        end

        // Reset mid-run with a carry pending, hold it over two edges, release
        repeat (5) clock(1'b1, 5'd29);
        reset_between_edges(1'b1, 5'd29);
        clock(1'b1, 5'd29);
        release_between_edges(1'b1, 5'd29);
        repeat (40) clock(1'b1, 5'd29);

        $display("done");
        $finish;
    end

endmodule
