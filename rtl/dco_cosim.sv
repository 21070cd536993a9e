// Co-simulation top for d_cosim

`timescale 1ns / 1ps

// The ivlng bridge lists each vector port from its left (highest) bit, in
// declaration order. Each port must stay within 32 bits, because ivlng keeps
// a port in one 32-bit word and hangs once the upper bits of a wider output
// change. The output word is therefore split into two ports at bit 32, and
// the dither inputs come in a second input port after the first.
// The matching A-device line and model line are:
//
// a_logic [mask_cycles15 mask_cycles14 mask_cycles13 mask_cycles12
// + mask_cycles11 mask_cycles10 mask_cycles9 mask_cycles8 mask_cycles7
// + mask_cycles6 mask_cycles5 mask_cycles4 mask_cycles3 mask_cycles2
// + mask_cycles1 mask_cycles0 fine_in7 fine_in6 fine_in5 fine_in4 fine_in3
// + fine_in2 fine_in1 fine_in0 start rst_n div16 ref
// + dither_en frac4 frac3 frac2 frac1 frac0]
// + [dither cnt_mask overflow count16 count15 count14 count13 count12 count11
// + count10 count9 count8 count7 count6 count5 count4 count3 count2 count1
// + count0 est_error gain_lock delta17 delta16 delta15 delta14 delta13 delta12
// + delta11 delta10 delta9 delta8 delta7 delta6 delta5 delta4 delta3 delta2
// + delta1 delta0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0] logic_model
// .model logic_model d_cosim simulation="ivlng" sim_args=["build/cosim/dco_cosim.vvp"]
//
// MSB and LSB are tied to 8 and 16, as the whole-circuit decks bias the banks,
// and modulation is held off, so DEV_CODE has no port here.

module dco_cosim (
    input  logic [27:0] in,
    input  logic [5:0]  in_dither,
    output logic [47:32] out_high,
    output logic [31:0] out_low
);

    logic [7:0] fine;
    logic dither;
    logic [17:0] delta_n;
    logic gain_lock;
    logic est_error;
    logic [12:0] dev_code;
    logic dev_valid;
    logic dev_error;
    logic [16:0] count;
    logic overflow;
    logic cnt_mask;

    dco_logic #(.SETTLE(4)) u_logic (
        .REF(in[0]),
        .DIV16(in[1]),
        .RST_N(in[2]),
        .START(in[3]),
        .FINE_IN(in[11:4]),
        .MASK_CYCLES(in[27:12]),
        .FINE_FRAC(in_dither[4:0]),
        .DITHER_EN(in_dither[5]),
        .DATA_EN(1'b0),
        .TX_DATA(1'b0),
        .DEVIATION(10'd250),
        .MSB(4'd8),
        .LSB(5'd16),
        .FINE(fine),
        .DITHER(dither),
        .DELTA_N(delta_n),
        .GAIN_LOCK(gain_lock),
        .EST_ERROR(est_error),
        .DEV_CODE(dev_code),
        .DEV_VALID(dev_valid),
        .DEV_ERROR(dev_error),
        .COUNT(count),
        .OVERFLOW(overflow),
        .CNT_MASK(cnt_mask)
    );

    // Pack outputs, DITHER on bit 47
    assign {out_high, out_low} = {dither, cnt_mask, overflow, count, est_error, gain_lock, delta_n, fine};

endmodule
