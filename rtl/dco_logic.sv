// DCO gain estimation, dither and modulation logic

`timescale 1ns / 1ps

module dco_logic #(
    parameter int SETTLE = 8
) (
    input  logic        REF,
    input  logic        DIV16,
    input  logic        RST_N,
    input  logic        START,
    input  logic [15:0] MASK_CYCLES,
    input  logic [7:0]  FINE_IN,
    input  logic [4:0]  FINE_FRAC,
    input  logic        DITHER_EN,
    input  logic        DATA_EN,
    input  logic        TX_DATA,
    input  logic [9:0]  DEVIATION,
    input  logic [3:0]  MSB,
    input  logic [4:0]  LSB,
    output logic [7:0]  FINE,
    output logic        DITHER,
    output logic [17:0] DELTA_N,
    output logic        GAIN_LOCK,
    output logic        EST_ERROR,
    output logic [12:0] DEV_CODE,
    output logic        DEV_VALID,
    output logic        DEV_ERROR,
    output logic [16:0] COUNT,
    output logic        OVERFLOW,
    output logic        CNT_MASK
);

    logic reset_meta;
    logic reset_n;
    logic last;
    logic rst_cnt;
    logic [15:0] mask_length;

    // Release reset in the REF domain
    always_ff @(posedge REF or negedge RST_N) begin
        if (!RST_N) begin
            reset_meta <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n <= reset_meta;
        end
    end

    // Estimate the fine step
    logic estimate_clear;
    logic estimate_open;
    logic [17:0] sum;
    logic [15:0] delta_length;
    logic restart;
    logic decided;
    logic modulating;
    logic [12:0] code;
    logic [7:0] fine_code;

    assign fine_code = modulating ? code[12:5] : FINE_IN;

    estimator #(.SETTLE(SETTLE)) u_estimator (
        .ref_clock(REF),
        .reset_n(reset_n),
        .start(START),
        .mask_cycles(MASK_CYCLES),
        .fine_in(fine_code),
        .count(COUNT),
        .overflow(OVERFLOW),
        .mask_last(last),
        .clear(estimate_clear),
        .open(estimate_open),
        .mask_length(mask_length),
        .fine(FINE),
        .delta_n(DELTA_N),
        .sum(sum),
        .delta_length(delta_length),
        .gain_lock(GAIN_LOCK),
        .est_error(EST_ERROR),
        .restart(restart),
        .decided(decided)
    );

    // Compute the deviation code and recount after a channel change
    logic channel_clear;
    logic channel_open;
    logic channel_counting;
    logic deviation_error;

    deviation #(.SETTLE(SETTLE)) u_deviation (
        .ref_clock(REF),
        .reset_n(reset_n),
        .restart(restart),
        .decided(decided),
        .gain_lock(GAIN_LOCK),
        .delta_n(DELTA_N),
        .sum(sum),
        .length(delta_length),
        .deviation(DEVIATION),
        .channel({MSB, LSB, FINE_IN}),
        .count(COUNT),
        .overflow(OVERFLOW),
        .mask_last(last),
        .clear(channel_clear),
        .open(channel_open),
        .counting(channel_counting),
        .dev_code(DEV_CODE),
        .dev_valid(DEV_VALID),
        .dev_error(deviation_error)
    );

    // Modulate around the channel code
    logic clamped;

    modulation u_modulation (
        .ref_clock(REF),
        .reset_n(reset_n),
        .allowed(DATA_EN && DEV_VALID && !restart),
        .tx_data(TX_DATA),
        .fine_in(FINE_IN),
        .fine_frac(FINE_FRAC),
        .dev_code(DEV_CODE),
        .active(modulating),
        .code(code),
        .clamped(clamped)
    );

    assign DEV_ERROR = deviation_error || clamped;

    // Share the mask and the counter
    mask_gen u_mask_gen (
        .ref_clock(REF),
        .reset_n(reset_n),
        .clear(estimate_clear || channel_clear),
        .open(estimate_open || channel_open),
        .length(channel_counting ? 16'd1024 : mask_length),
        .cnt_mask(CNT_MASK),
        .rst_cnt(rst_cnt),
        .last(last)
    );

    // The counter needs no reset of its own, since RST_CNT is high through reset
    counter u_counter (
        .div16(DIV16),
        .rst_cnt(rst_cnt),
        .cnt_mask(CNT_MASK),
        .count(COUNT),
        .overflow(OVERFLOW)
    );

    // Dither the fine bank in the DIV16 domain
    logic dither_reset_n;
    logic dither_enable;
    logic [4:0] dither_fraction;

    fraction_crossing u_fraction_crossing (
        .ref_clock(REF),
        .div16(DIV16),
        .reset_n(reset_n),
        .enable(DITHER_EN || modulating),
        .fraction(modulating ? code[4:0] : FINE_FRAC),
        .dither_reset_n(dither_reset_n),
        .dither_enable(dither_enable),
        .dither_fraction(dither_fraction)
    );

    dither u_dither (
        .div16(DIV16),
        .reset_n(dither_reset_n),
        .enable(dither_enable),
        .fraction(dither_fraction),
        .carry(DITHER)
    );

endmodule
