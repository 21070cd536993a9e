// Fine-bank dither accumulator

`timescale 1ns / 1ps

module dither (
    input  logic       div16,
    input  logic       reset_n,
    input  logic       enable,
    input  logic [4:0] fraction,
    output logic       carry
);

    logic [4:0] residue;

    // Accumulate the fraction and send the carry to DITHER
    // Any 32 consecutive clocks at one fraction hold exactly that many carries.
    always_ff @(posedge div16 or negedge reset_n) begin
        if (!reset_n) begin
            residue <= 5'd0;
            carry <= 1'b0;
        end else if (enable) begin
            {carry, residue} <= {1'b0, residue} + {1'b0, fraction};
        end else begin
            residue <= 5'd0;
            carry <= 1'b0;
        end
    end

endmodule
