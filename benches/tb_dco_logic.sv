// Estimation logic testbench

`timescale 1ns / 1fs

module tb_dco_logic;

    localparam int SETTLE = 4;
    localparam real REF_PERIOD = 25.0;
    localparam int WATCHDOG_CYCLES = 1000000;
    localparam logic [7:0] IDLE_FINE = 8'h5A;

    logic        ref_clock;
    logic        div16;
    logic        rst_n;
    logic        start;
    logic [15:0] mask_cycles;
    logic [7:0]  fine_in;
    logic [7:0]  fine;
    logic [17:0] delta_n;
    logic        gain_lock;
    logic        est_error;
    logic [16:0] count;
    logic        overflow;
    logic        cnt_mask;

    dco_logic #(.SETTLE(SETTLE)) dut (
        .REF(ref_clock),
        .DIV16(div16),
        .RST_N(rst_n),
        .START(start),
        .MASK_CYCLES(mask_cycles),
        .FINE_IN(fine_in),
        .FINE(fine),
        .DELTA_N(delta_n),
        .GAIN_LOCK(gain_lock),
        .EST_ERROR(est_error),
        .COUNT(count),
        .OVERFLOW(overflow),
        .CNT_MASK(cnt_mask)
    );

    // Reference clock
    bit ref_running = 0;
    longint ref_cycles = 0;

    always begin
        wait (ref_running);
        ref_clock = 1'b0;
        #(REF_PERIOD / 2.0);
        ref_clock = 1'b1;
        ref_cycles++;
        #(REF_PERIOD / 2.0);
    end

    // Ideal divided clock, with one period for FINE all high and one for every other code
    bit div_running = 0;
    real high_period = 6.25;
    real low_period = 6.25;

    always begin
        wait (div_running);
        div16 = 1'b1;
        #(((fine == 8'hFF) ? high_period : low_period) / 2.0);
        div16 = 1'b0;
        #(((fine == 8'hFF) ? high_period : low_period) / 2.0);
    end

    always @(negedge div_running) div16 = 1'b0;

    // Case bookkeeping
    int passed = 0;
    int failed = 0;
    int case_failures = 0;
    string case_name;

    // Stop on a cycle count
    always @(posedge ref_clock) begin
        if (ref_cycles > WATCHDOG_CYCLES) begin
            $display("watchdog expired after %0d REF cycles", ref_cycles);
            $display("%0d passed, %0d failed", passed, failed + 1);
            $finish;
        end
    end

    // Sequence monitor, sampled in the middle of each REF cycle
    bit monitoring = 0;
    int mask_run = 0;
    int since_close = -1;
    int mask_lengths[$];
    int samples[$];
    bit overflow_samples[$];
    logic [7:0] fine_trace[$];
    int clear_pulses = 0;
    bit clear_was_high = 0;
    bit flags_cleared = 0;

    // Actions taken by the monitor at a set point of a sequence
    int stop_div_at = -1;
    int restart_at = -1;
    int restart_hold = 0;
    int new_length = -1;

    always @(negedge ref_clock) begin
        if (monitoring) begin
            if (cnt_mask) begin
                mask_run++;
                if (new_length >= 0 && mask_lengths.size() == 0 && mask_run == 1) begin
                    mask_cycles = new_length[15:0];
                    new_length = -1;
                end
                if (restart_at >= 0 && mask_lengths.size() == 0 && mask_run == restart_at) begin
                    start = 1'b1;
                    restart_hold = 4;
                    restart_at = -1;
                end
                if (stop_div_at >= 0 && mask_lengths.size() == 1 && mask_run == stop_div_at) begin
                    div_running = 0;
                    stop_div_at = -1;
                end
            end else if (mask_run != 0) begin
                mask_lengths.push_back(mask_run);
                mask_run = 0;
                since_close = 0;
            end

            if (restart_hold > 0) begin
                restart_hold--;
                if (restart_hold == 0)
                    start = 1'b0;
            end

            // Take the count where the estimator takes it
            if (since_close >= 0) begin
                since_close++;
                if (since_close == 3) begin
                    samples.push_back(count);
                    overflow_samples.push_back(overflow);
                    since_close = -1;
                end
            end

            if (fine_trace.size() == 0 || fine_trace[$] !== fine)
                fine_trace.push_back(fine);

            if (dut.rst_cnt && !clear_was_high)
                clear_pulses++;
            clear_was_high = dut.rst_cnt;

            if (gain_lock === 1'b0 && est_error === 1'b0)
                flags_cleared = 1;
        end
    end

    task automatic begin_case(input string name);
        case_name = name;
        case_failures = 0;
        $display("case %s", name);
    endtask

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            case_failures++;
            $display("  FAIL %s: %s", case_name, message);
        end
    endtask

    task automatic end_case;
        if (case_failures == 0) begin
            passed++;
            $display("  pass %s", case_name);
        end else begin
            failed++;
            $display("  fail %s (%0d checks)", case_name, case_failures);
        end
    endtask

    task automatic clear_monitor;
        mask_run = 0;
        since_close = -1;
        mask_lengths.delete();
        samples.delete();
        overflow_samples.delete();
        fine_trace.delete();
        clear_pulses = 0;
        clear_was_high = dut.rst_cnt;
        flags_cleared = 0;
    endtask

    // Count output bits that are neither 0 nor 1
    function automatic int unknown_bits(input bit with_fine);
        logic [38:0] word;
        int total;
        word = {cnt_mask, overflow, count, est_error, gain_lock, delta_n};
        total = 0;
        for (int i = 0; i < $bits(word); i++)
            if (word[i] !== 1'b0 && word[i] !== 1'b1)
                total++;
        if (with_fine)
            for (int i = 0; i < 8; i++)
                if (fine[i] !== 1'b0 && fine[i] !== 1'b1)
                    total++;
        return total;
    endfunction

    // Judge a pair of counts by the rules in real arithmetic
    function automatic bit expect_error(input int length, input int n_max, input int n_min,
                                        input bit max_overflow, input bit min_overflow);
        real lowest;
        real highest;
        if (length == 0 || length > 32768)
            return 1;
        lowest = length * 1.9e9 / 640.0e6;
        highest = length * 3.0e9 / 640.0e6;
        if (max_overflow || min_overflow)
            return 1;
        if (n_max < lowest || n_max > highest || n_min < lowest || n_min > highest)
            return 1;
        if (length >= 4096 && n_max - n_min <= 0)
            return 1;
        return 0;
    endfunction

    // Pulse START and wait for the flags, bounded in REF cycles
    task automatic run_sequence(input int length, input int hold, input int extra, output bit finished);
        int limit;
        clear_monitor();
        monitoring = 1;
        mask_cycles = length[15:0];
        @(negedge ref_clock);
        start = 1'b1;
        repeat (hold) @(negedge ref_clock);
        start = 1'b0;
        limit = 2 * (SETTLE + length + 3) + extra + 20;
        for (int i = 0; i < limit && gain_lock !== 1'b1 && est_error !== 1'b1; i++)
            @(negedge ref_clock);
        finished = gain_lock === 1'b1 || est_error === 1'b1;
        repeat (10) @(negedge ref_clock);
        monitoring = 0;
    endtask

    // Check a whole sequence against its counts
    task automatic check_sequence(input int length, input bit want_lock);
        int n_max;
        int n_min;
        bit judged_error;
        check(flags_cleared, "flags were not cleared at the START edge");
        check(gain_lock ^ est_error, $sformatf("GAIN_LOCK=%b EST_ERROR=%b, not exactly one", gain_lock, est_error));
        check(mask_lengths.size() == 2, $sformatf("%0d masks seen", mask_lengths.size()));
        foreach (mask_lengths[i])
            check(mask_lengths[i] == length, $sformatf("mask %0d was %0d cycles", i, mask_lengths[i]));
        check(fine_trace.size() == 4 && fine_trace[0] == fine_in && fine_trace[1] == 8'hFF
              && fine_trace[2] == 8'h00 && fine_trace[3] == fine_in, "FINE did not run FINE_IN, 255, 0, FINE_IN");
        check(samples.size() == 2, $sformatf("%0d counts taken", samples.size()));
        if (samples.size() == 2) begin
            n_max = samples[0];
            n_min = samples[1];
            judged_error = expect_error(length, n_max, n_min, overflow_samples[0], overflow_samples[1]);
            $display("  T %0d: N_max %0d, N_min %0d, DELTA_N %0d, GAIN_LOCK %b, EST_ERROR %b",
                     length, n_max, n_min, $signed(delta_n), gain_lock, est_error);
            check($signed(delta_n) == n_max - n_min, "DELTA_N is not N_max - N_min");
            check(est_error == judged_error, "EST_ERROR disagrees with the rules");
        end
        check(gain_lock == want_lock, want_lock ? "expected GAIN_LOCK" : "expected EST_ERROR");
        check(fine == fine_in, "FINE does not follow FINE_IN after the sequence");
    endtask

    // Open a case and run one estimation with the given periods
    task automatic run_case(input string name, input int length, input real period_max, input real period_min,
                            input bit want_lock);
        bit finished;
        begin_case(name);
        high_period = period_max;
        low_period = period_min;
        run_sequence(length, 4, 0, finished);
        check(finished, "the sequence did not finish");
        check_sequence(length, want_lock);
    endtask

    // Run one estimation and check the sign of DELTA_N
    task automatic estimate(input string name, input int length, input real period_max, input real period_min,
                            input bit want_lock, input int want_sign);
        run_case(name, length, period_max, period_min, want_lock);
        if (want_sign < 0)
            check($signed(delta_n) < 0, "DELTA_N is not negative");
        else if (want_sign == 0)
            check($signed(delta_n) == 0, "DELTA_N is not zero");
        else if (want_sign == 1)
            check($signed(delta_n) > 0, "DELTA_N is not positive");
        end_case();
    endtask

    // Run one estimation whose counts must land on set values next to a count bound
    task automatic estimate_at_bound(input string name, input int length, input real period_max,
                                     input real period_min, input bit want_lock, input int want_max,
                                     input int want_min);
        run_case(name, length, period_max, period_min, want_lock);
        check(samples.size() == 2 && samples[0] == want_max && samples[1] == want_min,
              $sformatf("counts are not %0d and %0d, so the bound is not tested", want_max, want_min));
        end_case();
    endtask

    // Divided-clock periods in ns
    localparam real P120 = 25.0 / 3.0;
    localparam real P125 = 8.0;
    localparam real P126 = 7.9;
    localparam real P150 = 25.0 / 3.75;
    localparam real P151 = 6.6;
    localparam real P160 = 6.25;
    localparam real P294 = 1.0e3 / 294.0;
    localparam real P295 = 1.0e3 / 295.0;

    bit finished;
    int unknown_during_reset;
    int unknown_after_release;
    int unknown_running;
    bit fine_ok;
    bit quiet;

    initial begin
        // Check outputs with every input unknown
        begin_case("reset_unknown_inputs");
        rst_n = 1'b0;
        #30;
        unknown_during_reset = unknown_bits(0);
        rst_n = 1'b1;
        #50;
        unknown_after_release = unknown_bits(0);

        // Check outputs with inputs driven and clocks running
        rst_n = 1'b0;
        start = 1'b0;
        fine_in = IDLE_FINE;
        mask_cycles = 16'd4;
        ref_running = 1;
        #1.1;
        div_running = 1;
        #100;
        rst_n = 1'b1;
        unknown_running = 0;
        repeat (50) begin
            @(negedge ref_clock);
            unknown_running += unknown_bits(1);
        end
        $display("  unknown bits: %0d in reset and %0d after release with inputs at X (FINE excluded, it copies FINE_IN),",
                 unknown_during_reset, unknown_after_release);
        $display("  %0d over 50 cycles with inputs driven", unknown_running);
        $display("unknown_outputs = %0d", unknown_during_reset + unknown_after_release + unknown_running);
        check(unknown_during_reset + unknown_after_release + unknown_running == 0, "unknown output bits");
        end_case();

        // START held high through reset
        begin_case("start_high_through_reset");
        rst_n = 1'b0;
        start = 1'b1;
        repeat (4) @(negedge ref_clock);
        rst_n = 1'b1;
        clear_monitor();
        monitoring = 1;
        repeat (60) @(negedge ref_clock);
        monitoring = 0;
        check(mask_lengths.size() == 0 && mask_run == 0, "a mask opened");
        check(fine_trace.size() == 1 && fine_trace[0] == fine_in, "FINE left FINE_IN");
        check(gain_lock == 1'b0 && est_error == 1'b0, "a flag was set");
        start = 1'b0;
        repeat (4) @(negedge ref_clock);
        end_case();

        // FINE after reset
        begin_case("fine_follows_after_reset");
        fine_ok = 1;
        for (int code = 0; code < 256; code += 37) begin
            fine_in = code[7:0];
            #0.1;
            fine_ok &= fine === fine_in;
        end
        fine_in = IDLE_FINE;
        #0.1;
        check(fine_ok && fine === fine_in, "FINE does not follow FINE_IN");
        end_case();

        // Normal estimations
        estimate("normal_t4", 4, P160, P150, 1, 1);
        estimate("normal_t4096", 4096, P151, P150, 1, 1);
        estimate("second_after_lock", 4, P160, P150, 1, 1);

        // Stopped DCO
        begin_case("div16_held_low");
        div_running = 0;
        run_sequence(4, 4, 0, finished);
        check(finished, "the sequence did not finish");
        check_sequence(4, 0);
        check(samples.size() == 2 && samples[0] == 0 && samples[1] == 0, "a count was not zero");
        div_running = 1;
        end_case();

        begin_case("div16_stops_in_min_mask_t4096");
        high_period = P151;
        low_period = P150;
        stop_div_at = 2048;
        run_sequence(4096, 4, 0, finished);
        check(finished, "the sequence did not finish");
        check_sequence(4096, 0);
        check(stop_div_at < 0, "DIV16 was not stopped");
        div_running = 1;
        end_case();

        // Sign of DELTA_N against T
        estimate("t1_max_below_min", 1, P120, P160, 1, -1);
        estimate("t1_max_equal_min", 1, P160, P160, 1, 0);
        estimate("t1_max_above_min", 1, P160, P120, 1, 1);
        estimate("t4096_max_below_min", 4096, P150, P151, 0, -1);
        estimate("t4096_max_equal_min", 4096, P160, P160, 0, 0);
        estimate("t4096_max_above_min", 4096, P151, P150, 1, 1);
        estimate("t32768_max_below_min", 32768, P125, P126, 0, -1);
        estimate("t32768_max_equal_min", 32768, P125, P125, 0, 0);
        estimate("t32768_max_above_min", 32768, P126, P125, 1, 1);

        // Counts on and just past the bounds of T * [1.9, 3.0] GHz / 640 MHz
        // Each period fits a whole number of cycles into the mask, so the count does not depend on the divider's phase.
        estimate_at_bound("count_at_ceiling_t16", 16, 400.0 / 75.0, 400.0 / 70.0, 1, 75, 70);
        estimate_at_bound("count_above_ceiling_t16", 16, 400.0 / 76.0, 400.0 / 70.0, 0, 76, 70);
        estimate_at_bound("count_at_floor_t32", 32, 8.0, 800.0 / 95.0, 1, 100, 95);
        estimate_at_bound("count_below_floor_t32", 32, 8.0, 800.0 / 94.0, 0, 100, 94);

        // Illegal mask lengths
        begin_case("length_0");
        run_sequence(0, 4, 0, finished);
        check(finished && est_error === 1'b1 && gain_lock === 1'b0, "expected EST_ERROR alone");
        check(flags_cleared, "flags were not cleared at the START edge");
        check(mask_lengths.size() == 0 && mask_run == 0, "a mask opened");
        check(fine_trace.size() == 1, "FINE was forced");
        end_case();

        begin_case("length_32769");
        run_sequence(32769, 4, 0, finished);
        check(finished && est_error === 1'b1 && gain_lock === 1'b0, "expected EST_ERROR alone");
        check(mask_lengths.size() == 0 && mask_run == 0, "a mask opened");
        check(fine_trace.size() == 1, "FINE was forced");
        end_case();

        // Counter overflow, with wrapped counts inside the range and N_max above N_min
        begin_case("overflow_t32768");
        high_period = P295;
        low_period = P294;
        run_sequence(32768, 4, 0, finished);
        check(finished, "the sequence did not finish");
        check_sequence(32768, 0);
        check(overflow_samples.size() == 2 && overflow_samples[0] && overflow_samples[1], "OVERFLOW not set");
        check(samples.size() == 2 && !expect_error(32768, samples[0], samples[1], 0, 0),
              "wrapped counts are not plausible, so overflow alone is not tested");
        end_case();

        // START held high for many cycles
        begin_case("start_held_high");
        high_period = P160;
        low_period = P150;
        run_sequence(4, 120, 0, finished);
        check(finished, "the sequence did not finish");
        check_sequence(4, 1);
        check(clear_pulses == 2, $sformatf("%0d counter clears", clear_pulses));
        end_case();

        // START rising again during the first mask
        begin_case("restart_mid_sequence");
        restart_at = 20;
        run_sequence(64, 4, 30, finished);
        check(finished, "the sequence did not finish");
        check(gain_lock === 1'b1 && est_error === 1'b0, "expected GAIN_LOCK alone");
        check(mask_lengths.size() == 3, $sformatf("%0d masks seen", mask_lengths.size()));
        if (mask_lengths.size() == 3) begin
            check(mask_lengths[0] < 64 && mask_lengths[1] == 64 && mask_lengths[2] == 64, "wrong mask lengths");
            check(samples.size() == 3, "wrong number of counts");
            if (samples.size() == 3) begin
                $display("  T 64: N_max %0d, N_min %0d, DELTA_N %0d", samples[1], samples[2], $signed(delta_n));
                check($signed(delta_n) == samples[1] - samples[2], "DELTA_N is not from the restarted masks");
            end
        end
        check(clear_pulses == 3, $sformatf("%0d counter clears", clear_pulses));
        end_case();

        // MASK_CYCLES changed while the sequence runs
        begin_case("mask_cycles_changed");
        new_length = 100;
        run_sequence(8, 4, 0, finished);
        check(finished, "the sequence did not finish");
        check(mask_cycles == 16'd100, "MASK_CYCLES was not changed");
        check_sequence(8, 1);
        end_case();

        // FINE outside a sequence
        begin_case("fine_follows_when_idle");
        fine_ok = 1;
        for (int code = 255; code >= 0; code -= 17) begin
            fine_in = code[7:0];
            @(negedge ref_clock);
            fine_ok &= fine === fine_in;
        end
        fine_in = IDLE_FINE;
        check(fine_ok, "FINE does not follow FINE_IN");
        end_case();

        // Reset during a sequence
        begin_case("reset_mid_sequence");
        mask_cycles = 16'd64;
        @(negedge ref_clock);
        start = 1'b1;
        repeat (4) @(negedge ref_clock);
        start = 1'b0;
        wait (cnt_mask === 1'b1);
        repeat (10) @(negedge ref_clock);
        check(fine == 8'hFF, "FINE was not forced high");
        rst_n = 1'b0;
        #0.1;
        check(fine === fine_in, "FINE did not return to FINE_IN in reset");
        check(cnt_mask === 1'b0 && count === 17'd0 && overflow === 1'b0, "mask or counter not cleared");
        check(gain_lock === 1'b0 && est_error === 1'b0 && delta_n === 18'd0, "flags or DELTA_N not cleared");
        repeat (3) @(negedge ref_clock);
        rst_n = 1'b1;
        clear_monitor();
        monitoring = 1;
        repeat (40) @(negedge ref_clock);
        monitoring = 0;
        quiet = mask_lengths.size() == 0 && mask_run == 0 && fine_trace.size() == 1 && fine_trace[0] == fine_in;
        check(quiet, "activity after reset");
        end_case();

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
