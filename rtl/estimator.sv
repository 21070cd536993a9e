// Fine-step gain estimator

`timescale 1ns / 1ps

module estimator #(
    // At least 3, so that the counter leaves its clear, which follows the first
    // count by one cycle, before the second mask opens
    parameter int SETTLE = 8
) (
    input  logic        ref_clock,
    input  logic        reset_n,
    input  logic        start,
    input  logic [15:0] mask_cycles,
    input  logic [7:0]  fine_in,
    input  logic [16:0] count,
    input  logic        overflow,
    input  logic        mask_last,
    output logic        clear,
    output logic        open,
    output logic [15:0] mask_length,
    output logic [7:0]  fine,
    output logic [17:0] delta_n,
    output logic [17:0] sum,
    output logic [15:0] delta_length,
    output logic        gain_lock,
    output logic        est_error,
    output logic        restart,
    output logic        decided
);

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] SETTLING = 3'd1;
    localparam logic [2:0] MEASURING = 3'd2;
    localparam logic [2:0] DRAINING = 3'd3;
    localparam logic [2:0] DECIDING = 3'd4;

    localparam int TIMER_BITS = $clog2(SETTLE + 3);
    localparam logic [TIMER_BITS-1:0] SETTLE_LAST = TIMER_BITS'(SETTLE - 1);
    localparam logic [TIMER_BITS-1:0] DRAIN_LAST = TIMER_BITS'(2);

    logic [2:0] state;
    logic [TIMER_BITS-1:0] timer;
    logic high_phase;
    logic forcing;
    logic start_meta;
    logic start_sync;
    logic start_previous;
    logic start_edge;
    logic [16:0] n_max;
    logic [16:0] n_min;
    logic max_overflow;
    logic min_overflow;

    // Synchronise START and find its rising edge
    // Every stage is preset, so a START held high through reset is not an edge.
    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            start_meta <= 1'b1;
            start_sync <= 1'b1;
            start_previous <= 1'b1;
        end else begin
            start_meta <= start;
            start_sync <= start_meta;
            start_previous <= start_sync;
        end
    end

    assign start_edge = start_sync && !start_previous;

    // Check the captured mask length
    logic length_legal;
    logic [21:0] floor_scaled;
    logic [21:0] ceiling_scaled;
    logic max_faulty;
    logic min_faulty;

    assign length_legal = mask_length != 16'd0 && mask_length <= 16'h8000;

    // Judge each held count
    // 32 N >= 95 T and 16 N <= 75 T keep N within T * [1.9, 3.0] GHz / 640 MHz in integers.
    // The comparators read the held counts, not the count bus, so they stay still through the masks.
    assign floor_scaled = {mask_length, 6'd0} + {1'b0, mask_length, 5'd0} - {6'd0, mask_length};
    assign ceiling_scaled = {mask_length, 6'd0} + {3'd0, mask_length, 3'd0} + {5'd0, mask_length, 1'b0}
                            + {6'd0, mask_length};
    assign max_faulty = max_overflow || {n_max, 5'd0} < floor_scaled || {1'b0, n_max, 4'd0} > ceiling_scaled;
    assign min_faulty = min_overflow || {n_min, 5'd0} < floor_scaled || {1'b0, n_min, 4'd0} > ceiling_scaled;

    // Judge the difference
    logic [17:0] difference;
    logic failed;

    assign difference = {1'b0, n_max} - {1'b0, n_min};
    assign failed = !length_legal || max_faulty || min_faulty
                    || (mask_length >= 16'd4096 && (difference[17] || difference == 18'd0));

    // Run the sequence
    // The count is sampled without a synchroniser, because the mask closed three
    // REF cycles earlier and the counter has stopped.
    always_ff @(posedge ref_clock or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            timer <= '0;
            high_phase <= 1'b0;
            forcing <= 1'b0;
            mask_length <= 16'd0;
            n_max <= 17'd0;
            n_min <= 17'd0;
            max_overflow <= 1'b0;
            min_overflow <= 1'b0;
            delta_n <= 18'd0;
            sum <= 18'd0;
            delta_length <= 16'd0;
            gain_lock <= 1'b0;
            est_error <= 1'b0;
            decided <= 1'b0;
        end else if (start_edge) begin
            mask_length <= mask_cycles;
            n_max <= 17'd0;
            n_min <= 17'd0;
            max_overflow <= 1'b0;
            min_overflow <= 1'b0;
            gain_lock <= 1'b0;
            est_error <= 1'b0;
            decided <= 1'b0;
            timer <= SETTLE_LAST;
            high_phase <= 1'b1;
            if (mask_cycles == 16'd0 || mask_cycles > 16'h8000) begin
                forcing <= 1'b0;
                state <= DECIDING;
            end else begin
                forcing <= 1'b1;
                state <= SETTLING;
            end
        end else begin
            decided <= 1'b0;
            case (state)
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

                DRAINING: begin
                    if (timer != '0) begin
                        timer <= timer - 1'b1;
                    end else if (high_phase) begin
                        n_max <= count;
                        max_overflow <= overflow;
                        high_phase <= 1'b0;
                        timer <= SETTLE_LAST;
                        state <= SETTLING;
                    end else begin
                        n_min <= count;
                        min_overflow <= overflow;
                        forcing <= 1'b0;
                        state <= DECIDING;
                    end
                end

                DECIDING: begin
                    delta_n <= difference;
                    sum <= {1'b0, n_max} + {1'b0, n_min};
                    delta_length <= mask_length;
                    gain_lock <= !failed;
                    est_error <= failed;
                    decided <= 1'b1;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Request the counter clear and the mask
    // The clear between the masks leaves one REF cycle after N_max was taken, so
    // its asynchronous arc into the counter cannot race the capture.
    assign clear = start_edge || (state == SETTLING && timer == SETTLE_LAST && !high_phase);
    assign open = state == SETTLING && timer == '0 && !start_edge;

    assign restart = start_edge;

    // Pass FINE_IN through outside a sequence
    assign fine = forcing ? {8{high_phase}} : fine_in;

endmodule
