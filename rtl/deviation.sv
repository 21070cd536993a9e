// Deviation code divider

`timescale 1ns / 1ps

module deviation #(
    // At least 2, so that the counter leaves its clear before the mask opens
    parameter int SETTLE = 8
) (
    input  logic        ref_clock,
    input  logic        reset_n,
    input  logic        restart,
    input  logic        decided,
    input  logic        gain_lock,
    input  logic [17:0] delta_n,
    input  logic [17:0] sum,
    input  logic [15:0] length,
    input  logic [9:0]  deviation,
    input  logic [16:0] channel,
    input  logic [16:0] count,
    input  logic        overflow,
    input  logic        mask_last,
    output logic        clear,
    output logic        open,
    output logic        counting,
    output logic [12:0] dev_code,
    output logic        dev_valid,
    output logic        dev_error
);

    localparam logic [3:0] IDLE = 4'd0;
    localparam logic [3:0] READY = 4'd1;
    localparam logic [3:0] CLEARING = 4'd2;
    localparam logic [3:0] SETTLING = 4'd3;
    localparam logic [3:0] MEASURING = 4'd4;
    localparam logic [3:0] DRAINING = 4'd5;
    localparam logic [3:0] JUDGING = 4'd6;
    localparam logic [3:0] MULTIPLYING = 4'd7;
    localparam logic [3:0] LOADING = 4'd8;
    localparam logic [3:0] DIVIDING = 4'd9;
    localparam logic [3:0] FINISHING = 4'd10;

    localparam int TIMER_BITS = $clog2(SETTLE + 3);
    localparam logic [TIMER_BITS-1:0] SETTLE_LAST = TIMER_BITS'(SETTLE - 1);
    localparam logic [TIMER_BITS-1:0] DRAIN_LAST = TIMER_BITS'(2);

    // Products stay below 2^100 and the shifted divisor below 2^113, because a
    // channel count above 4800 is refused before it is multiplied.
    localparam int WIDTH = 113;

    // 32 M >= 95 * 1024 and 16 M <= 75 * 1024, the estimator's rule at 2^10 cycles
    localparam logic [16:0] COUNT_FLOOR = 17'd3040;
    localparam logic [16:0] COUNT_CEILING = 17'd4800;
    localparam logic [15:0] LENGTH_FLOOR = 16'd16384;

    logic [3:0] state;
    logic [TIMER_BITS-1:0] timer;
    logic [16:0] word_done;
    logic [16:0] word_counted;
    logic [9:0] deviation_done;
    logic scaled;
    logic recount;
    logic [16:0] channel_count;
    logic channel_overflow;
    logic [2:0] step;
    logic [4:0] bit_index;
    logic [WIDTH-1:0] numerator;
    logic [WIDTH-1:0] numerator_base;
    logic [WIDTH-1:0] denominator;
    logic [WIDTH-1:0] denominator_base;
    logic [13:0] quotient;

    // Watch the channel word and DEVIATION
    logic word_changed;
    logic deviation_changed;
    logic usable;
    logic count_plausible;

    assign word_changed = channel != word_done;
    assign deviation_changed = deviation != deviation_done;
    assign usable = gain_lock && length >= LENGTH_FLOOR && !delta_n[17] && delta_n != 18'd0;
    assign count_plausible = !channel_overflow && channel_count >= COUNT_FLOOR && channel_count <= COUNT_CEILING;

    // Pick this step's factors
    // At the estimate's channel the numerator takes T alone. Scaled, the
    // numerator takes S three times and the denominator T, T, M, M and M.
    logic last_step;
    logic numerator_active;
    logic [17:0] numerator_factor;
    logic [17:0] denominator_factor;
    logic first_bit;
    logic fits;

    assign last_step = scaled ? step == 3'd4 : step == 3'd0;
    assign numerator_active = !scaled || step < 3'd3;
    assign numerator_factor = scaled ? sum : {2'd0, length};
    assign denominator_factor = step < 3'd2 ? {2'd0, length} : {1'b0, channel_count};
    assign first_bit = bit_index == 5'd17;
    assign fits = numerator >= denominator_base;

    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            timer <= '0;
            word_done <= 17'd0;
            word_counted <= 17'd0;
            deviation_done <= 10'd0;
            scaled <= 1'b0;
            recount <= 1'b0;
            channel_count <= 17'd0;
            channel_overflow <= 1'b0;
            step <= 3'd0;
            bit_index <= 5'd0;
            numerator <= '0;
            numerator_base <= '0;
            denominator <= '0;
            denominator_base <= '0;
            quotient <= 14'd0;
            dev_code <= 13'd0;
            dev_valid <= 1'b0;
            dev_error <= 1'b0;
        end else if (restart) begin
            state <= IDLE;
            scaled <= 1'b0;
            recount <= 1'b0;
            dev_valid <= 1'b0;
            dev_error <= 1'b0;
        end else begin
            case (state)
                // Take a finished estimate
                IDLE: begin
                    if (decided) begin
                        if (usable) begin
                            word_done <= channel;
                            deviation_done <= deviation;
                            numerator <= WIDTH'(deviation * 19'd510);
                            denominator <= WIDTH'(delta_n[16:0] * 33'd40000);
                            step <= 3'd0;
                            bit_index <= 5'd17;
                            state <= MULTIPLYING;
                        end else begin
                            dev_error <= 1'b1;
                        end
                    end
                end

                // Hold the code until the channel word or DEVIATION moves
                READY: begin
                    if (word_changed || (deviation_changed && recount)) begin
                        dev_valid <= 1'b0;
                        dev_error <= 1'b0;
                        word_counted <= channel;
                        state <= CLEARING;
                    end else if (deviation_changed) begin
                        dev_valid <= 1'b0;
                        dev_error <= 1'b0;
                        deviation_done <= deviation;
                        numerator <= scaled ? WIDTH'(deviation * 19'd510) << 27
                                            : WIDTH'(deviation * 19'd510);
                        denominator <= WIDTH'(delta_n[16:0] * 33'd40000);
                        step <= 3'd0;
                        bit_index <= 5'd17;
                        state <= MULTIPLYING;
                    end
                end

                // Shift and add, most significant factor bit first, 18 cycles a step
                MULTIPLYING: begin
                    if (first_bit) begin
                        numerator_base <= numerator;
                        denominator_base <= denominator;
                    end
                    if (numerator_active)
                        numerator <= (first_bit ? '0 : numerator << 1)
                                     + (numerator_factor[bit_index] ? (first_bit ? numerator : numerator_base) : '0);
                    if (scaled)
                        denominator <= (first_bit ? '0 : denominator << 1)
                                       + (denominator_factor[bit_index] ? (first_bit ? denominator : denominator_base)
                                                                        : '0);
                    if (bit_index != 5'd0) begin
                        bit_index <= bit_index - 5'd1;
                    end else if (!last_step) begin
                        step <= step + 3'd1;
                        bit_index <= 5'd17;
                    end else begin
                        state <= LOADING;
                    end
                end

                // Round half up: round(N / D) = floor((2 N + D) / (2 D))
                LOADING: begin
                    numerator <= (numerator << 1) + denominator;
                    denominator_base <= denominator << 14;
                    bit_index <= 5'd13;
                    state <= DIVIDING;
                end

                // Restore one quotient bit a cycle; bit 13 set means the code would pass 8191
                DIVIDING: begin
                    if (fits)
                        numerator <= numerator - denominator_base;
                    quotient <= {quotient[12:0], fits};
                    denominator_base <= denominator_base >> 1;
                    if (bit_index != 5'd0)
                        bit_index <= bit_index - 5'd1;
                    else
                        state <= FINISHING;
                end

                FINISHING: begin
                    if (quotient[13]) begin
                        dev_error <= 1'b1;
                    end else begin
                        dev_code <= quotient[12:0];
                        dev_valid <= !word_changed && !deviation_changed;
                    end
                    state <= READY;
                end

                // Count once at the new channel word, and start again if it moves
                CLEARING, SETTLING, MEASURING, DRAINING: begin
                    if (channel != word_counted) begin
                        word_counted <= channel;
                        state <= CLEARING;
                    end else begin
                        case (state)
                            CLEARING: begin
                                timer <= SETTLE_LAST;
                                state <= SETTLING;
                            end
                            SETTLING: begin
                                if (timer == '0)
                                    state <= MEASURING;
                                else
                                    timer <= timer - 1'b1;
                            end
                            MEASURING: begin
                                if (mask_last) begin
                                    timer <= DRAIN_LAST;
                                    state <= DRAINING;
                                end
                            end
                            default: begin
                                if (timer != '0) begin
                                    timer <= timer - 1'b1;
                                end else begin
                                    channel_count <= count;
                                    channel_overflow <= overflow;
                                    state <= JUDGING;
                                end
                            end
                        endcase
                    end
                end

                // Scale by the held estimate, or refuse an implausible count
                JUDGING: begin
                    word_done <= word_counted;
                    deviation_done <= deviation;
                    if (count_plausible) begin
                        scaled <= 1'b1;
                        recount <= 1'b0;
                        numerator <= WIDTH'(deviation * 19'd510) << 27;
                        denominator <= WIDTH'(delta_n[16:0] * 33'd40000);
                        step <= 3'd0;
                        bit_index <= 5'd17;
                        state <= MULTIPLYING;
                    end else begin
                        scaled <= 1'b0;
                        recount <= 1'b1;
                        dev_error <= 1'b1;
                        state <= READY;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Request the counter clear and the mask
    assign clear = state == CLEARING;
    assign open = state == SETTLING && timer == '0 && channel == word_counted;
    assign counting = state == CLEARING || state == SETTLING || state == MEASURING || state == DRAINING;

endmodule
