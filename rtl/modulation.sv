// Direct modulation code

`timescale 1ns / 1ps

module modulation (
    input  logic        ref_clock,
    input  logic        reset_n,
    input  logic        allowed,
    input  logic        tx_data,
    input  logic [7:0]  fine_in,
    input  logic [4:0]  fine_frac,
    input  logic [12:0] dev_code,
    output logic        active,
    output logic [12:0] code,
    output logic        clamped
);

    logic [13:0] raised;
    logic [13:0] lowered;

    // Offset the channel code by the deviation in 1/32 steps
    assign raised = {1'b0, fine_in, fine_frac} + {1'b0, dev_code};
    assign lowered = {1'b0, fine_in, fine_frac} - {1'b0, dev_code};

    // Choose the code on each REF edge and clamp it to the fine range
    // A clamp is held until modulation stops, so a short excursion is still seen.
    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            active <= 1'b0;
            code <= 13'd0;
            clamped <= 1'b0;
        end else if (allowed) begin
            active <= 1'b1;
            if (tx_data) begin
                code <= raised[13] ? 13'h1FFF : raised[12:0];
                clamped <= clamped || raised[13];
            end else begin
                code <= lowered[13] ? 13'h0000 : lowered[12:0];
                clamped <= clamped || lowered[13];
            end
        end else begin
            active <= 1'b0;
            clamped <= 1'b0;
        end
    end

endmodule
