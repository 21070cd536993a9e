// Dither fraction into the DIV16 domain

`timescale 1ns / 1ps

module fraction_crossing (
    input  logic       ref_clock,
    input  logic       div16,
    input  logic       reset_n,
    input  logic       enable,
    input  logic [4:0] fraction,
    output logic       dither_reset_n,
    output logic       dither_enable,
    output logic [4:0] dither_fraction
);

    logic enable_held;
    logic [4:0] fraction_held;
    logic fraction_request;
    logic acknowledge_meta;
    logic acknowledge_sync;
    logic dither_reset_meta;
    logic dither_enable_meta;
    logic request_meta;
    logic request_sync;
    logic request_taken;

    // Hold the enable and offer a new fraction once the last one was taken
    // The held fraction stays still from its request until the acknowledgement
    // returns, so the DIV16 side never loads a mix of old and new bits.
    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            enable_held <= 1'b0;
            fraction_held <= 5'd0;
            fraction_request <= 1'b0;
            acknowledge_meta <= 1'b0;
            acknowledge_sync <= 1'b0;
        end else begin
            enable_held <= enable;
            acknowledge_meta <= request_taken;
            acknowledge_sync <= acknowledge_meta;
            if (fraction_request == acknowledge_sync && fraction != fraction_held) begin
                fraction_held <= fraction;
                fraction_request <= !fraction_request;
            end
        end
    end

    // Release the DIV16 domain's reset
    always_ff @(posedge div16 or negedge reset_n) begin
        if (!reset_n) begin
            dither_reset_meta <= 1'b0;
            dither_reset_n <= 1'b0;
        end else begin
            dither_reset_meta <= 1'b1;
            dither_reset_n <= dither_reset_meta;
        end
    end

    // Synchronise the enable and take each offered fraction
    always_ff @(posedge div16 or negedge dither_reset_n) begin
        if (!dither_reset_n) begin
            dither_enable_meta <= 1'b0;
            dither_enable <= 1'b0;
            request_meta <= 1'b0;
            request_sync <= 1'b0;
            request_taken <= 1'b0;
            dither_fraction <= 5'd0;
        end else begin
            dither_enable_meta <= enable_held;
            dither_enable <= dither_enable_meta;
            request_meta <= fraction_request;
            request_sync <= request_meta;
            if (request_sync != request_taken) begin
                dither_fraction <= fraction_held;
                request_taken <= request_sync;
            end
        end
    end

endmodule
