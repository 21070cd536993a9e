// Estimation logic testbench

`timescale 1ns / 1fs

module tb_dco_logic;

    localparam int SETTLE = 4;
    localparam real REF_PERIOD = 25.0;
    localparam int WATCHDOG_CYCLES = 2000000;
    localparam logic [7:0] IDLE_FINE = 8'h5A;
    localparam logic [15:0] DATA_PATTERN = 16'b1011_0010_1110_0101;

    logic        ref_clock;
    logic        div16;
    logic        rst_n;
    logic        start;
    logic [15:0] mask_cycles;
    logic [7:0]  fine_in;
    logic [4:0]  fine_frac;
    logic        dither_en;
    logic        data_en;
    logic        tx_data;
    logic [9:0]  deviation;
    logic [3:0]  msb;
    logic [4:0]  lsb;
    logic [7:0]  fine;
    logic        dither;
    logic [17:0] delta_n;
    logic        gain_lock;
    logic        est_error;
    logic [12:0] dev_code;
    logic        dev_valid;
    logic        dev_error;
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
        .FINE_FRAC(fine_frac),
        .DITHER_EN(dither_en),
        .DATA_EN(data_en),
        .TX_DATA(tx_data),
        .DEVIATION(deviation),
        .MSB(msb),
        .LSB(lsb),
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
        #(((fine === 8'hFF) ? high_period : low_period) / 2.0);
        div16 = 1'b0;
        #(((fine === 8'hFF) ? high_period : low_period) / 2.0);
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
    longint sample_cycles[$];
    longint clear_cycles[$];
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
                    sample_cycles.push_back(ref_cycles);
                    since_close = -1;
                end
            end

            if (fine_trace.size() == 0 || fine_trace[$] !== fine)
                fine_trace.push_back(fine);

            if (dut.rst_cnt && !clear_was_high) begin
                clear_pulses++;
                clear_cycles.push_back(ref_cycles);
            end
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
        sample_cycles.delete();
        clear_cycles.delete();
        fine_trace.delete();
        clear_pulses = 0;
        clear_was_high = dut.rst_cnt;
        flags_cleared = 0;
    endtask

    // Count output bits that are neither 0 nor 1
    function automatic int unknown_bits(input bit with_fine);
        logic [55:0] word;
        int total;
        word = {dither, dev_error, dev_valid, dev_code, cnt_mask, overflow, count, est_error, gain_lock, delta_n};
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
            check(clear_cycles.size() == 2 && clear_cycles[1] - sample_cycles[0] == 2,
                  "the counter clear between the masks did not follow N_max by one REF cycle");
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

    // Drive the dither and modulation inputs to their idle values
    task automatic idle_inputs;
        fine_frac = 5'd0;
        dither_en = 1'b0;
        data_en = 1'b0;
        tx_data = 1'b0;
        deviation = 10'd250;
        msb = 4'd8;
        lsb = 5'd16;
    endtask

    // Count DITHER's high clocks over 32 DIV16 periods
    task automatic dither_ones(output int ones, output bit known);
        ones = 0;
        known = 1;
        repeat (32) begin
            @(negedge div16);
            if (dither === 1'b1)
                ones++;
            else if (dither !== 1'b0)
                known = 0;
        end
    endtask

    // Check the dither mean against a fraction
    int dither_mean_errors = 0;

    task automatic check_dither_mean(input int fraction, input string where);
        int ones;
        bit known;
        dither_ones(ones, known);
        if (!known || ones != fraction) begin
            dither_mean_errors++;
            check(0, $sformatf("%s: DITHER high for %0d of 32 clocks, not %0d", where, ones, fraction));
        end
    endtask

    // Exact deviation code, rounded half up, from the counts that the monitor saw
    function automatic longint exact_code(input int dev_khz, input int length, input int n_max, input int n_min,
                                          input int channel_count, input bit scaled);
        logic [255:0] numerator;
        logic [255:0] denominator;
        logic [255:0] quotient;
        logic [255:0] total;
        logic [255:0] difference;
        logic [255:0] cycles;
        logic [255:0] counted;
        total = n_max + n_min;
        difference = n_max - n_min;
        cycles = length;
        counted = channel_count;
        numerator = 256'd510 * dev_khz;
        denominator = 256'd40000 * difference;
        if (scaled) begin
            numerator = numerator * total * total * total * (256'd1 << 27);
            denominator = denominator * cycles * cycles * counted * counted * counted;
        end else begin
            numerator = numerator * cycles;
        end
        quotient = (2 * numerator + denominator) / (2 * denominator);
        return quotient > 256'd1000000 ? 64'd1000000 : quotient[63:0];
    endfunction

    // Estimate held for the code checks
    int held_length;
    int held_max;
    int held_min;
    int held_channel;
    bit held_scaled;
    real held_centre;

    // Compare DEV_CODE with the exact quotient
    int dev_code_errors = 0;

    task automatic check_code(input string where);
        longint want;
        want = exact_code(deviation, held_length, held_max, held_min, held_channel, held_scaled);
        $display("  %s: DEVIATION %0d, DEV_CODE %0d, exact %0d", where, deviation, dev_code, want);
        if (dev_valid !== 1'b1 || dev_code !== want[12:0] || want > 8191) begin
            dev_code_errors++;
            check(0, $sformatf("%s: DEV_CODE %0d (DEV_VALID %b), exact quotient %0d", where, dev_code, dev_valid, want));
        end

        // Check a scaled code against the DIV16 periods driven here, apart from the counts
        // The step goes as the cube of the frequency, so the code goes as the inverse cube.
        // A channel count of about 1,040 leaves 0.3 % of quantisation in the cube.
        if (held_scaled) begin
            real physical;
            real apart;
            physical = 510.0 * deviation * held_length / (40000.0 * (held_max - held_min))
                       * (held_centre * low_period) ** 3;
            apart = dev_code - physical;
            $display("  %s: %.2f from the DIV16 periods", where, physical);
            if (apart > 1.0 + 0.01 * physical || apart < -1.0 - 0.01 * physical) begin
                dev_code_errors++;
                check(0, $sformatf("%s: DEV_CODE %0d against %.2f from the DIV16 periods", where, dev_code, physical));
            end
        end
    endtask

    // Wait for DEV_VALID or DEV_ERROR, bounded in REF cycles
    task automatic await_code(input int limit, output int cycles);
        cycles = 0;
        while (cycles < limit && dev_valid !== 1'b1 && dev_error !== 1'b1) begin
            @(negedge ref_clock);
            cycles++;
        end
    endtask

    // Run an estimation and hold its counts for the code checks
    task automatic estimate_for_code(input int length, input real period_max, input real period_min,
                                     output bit locked);
        bit finished;
        high_period = period_max;
        low_period = period_min;
        run_sequence(length, 4, 0, finished);
        check(finished, "the sequence did not finish");
        locked = finished && gain_lock === 1'b1 && samples.size() == 2;
        if (samples.size() == 2) begin
            held_length = length;
            held_max = samples[0];
            held_min = samples[1];
            held_scaled = 0;
            held_centre = 0.5 / period_max + 0.5 / period_min;
            $display("  T %0d: N_max %0d, N_min %0d, DELTA_N %0d, GAIN_LOCK %b", length, held_max, held_min,
                     $signed(delta_n), gain_lock);
        end
    endtask

    // Expect DEV_ERROR and no code from the estimate just made
    task automatic expect_no_code(input string where);
        int cycles;
        await_code(200, cycles);
        check(dev_error === 1'b1 && dev_valid === 1'b0, $sformatf("%s: DEV_ERROR %b, DEV_VALID %b", where,
                                                                   dev_error, dev_valid));
    endtask

    // Move to a new channel word and wait for the scaled code
    task automatic change_channel(input logic [3:0] new_msb, input logic [4:0] new_lsb, input logic [7:0] new_fine,
                                  input real period, output bit counted);
        int cycles;
        clear_monitor();
        monitoring = 1;
        low_period = period;
        msb = new_msb;
        lsb = new_lsb;
        fine_in = new_fine;
        repeat (2) @(negedge ref_clock);
        check(dev_valid === 1'b0, "DEV_VALID did not fall at the channel change");
        await_code(1500, cycles);
        repeat (2) @(negedge ref_clock);
        monitoring = 0;
        counted = dev_valid === 1'b1 && mask_lengths.size() == 1 && samples.size() == 1;
        check(mask_lengths.size() == 1 && mask_lengths[0] == 1024, "the channel count was not one mask of 1024 cycles");
        if (samples.size() >= 1) begin
            held_channel = samples[$];
            held_scaled = 1;
        end
    endtask

    // Change DEVIATION and wait for the new code
    task automatic change_deviation(input int dev_khz, output int cycles);
        @(negedge ref_clock);
        deviation = dev_khz[9:0];
        repeat (2) @(negedge ref_clock);
        check(dev_valid === 1'b0, "DEV_VALID did not fall when DEVIATION changed");
        await_code(300, cycles);
        cycles += 2;
    endtask

    // Modulated code for a data bit, clamped
    function automatic int modulated(input bit bit_value);
        int code;
        code = int'(fine_in) * 32 + int'(fine_frac) + (bit_value ? int'(dev_code) : -int'(dev_code));
        if (code < 0)
            code = 0;
        if (code > 8191)
            code = 8191;
        return code;
    endfunction

    // Check FINE through a run of data bits, each set on the falling REF edge
    task automatic check_data_bits(input int bits);
        int want;
        bit fine_ok;
        fine_ok = 1;
        want = -1;
        for (int i = 0; i < bits; i++) begin
            @(negedge ref_clock);
            if (want >= 0)
                fine_ok &= fine === want[12:5];
            tx_data = DATA_PATTERN[i % 16];
            want = modulated(tx_data);
        end
        check(fine_ok, "FINE did not follow the modulated code");
    endtask

    // Hold a data bit and check FINE and the dither's mean
    task automatic check_held_bit(input bit bit_value, input string where);
        int want;
        tx_data = bit_value;
        repeat (10) @(negedge ref_clock);
        want = modulated(bit_value);
        check(fine === want[12:5], $sformatf("%s: FINE %0d, not %0d", where, fine, want[12:5]));
        check_dither_mean(want % 32, where);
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
    // N_max of 123249 and 122900 over 2^15 cycles, against 122880 at P150
    localparam real P369 = 819200.0 / 123249.0;
    localparam real P20 = 819200.0 / 122900.0;
    int deviations[6] = '{0, 1, 500, 1023, 777, 250};

    bit finished;
    int unknown_during_reset;
    int unknown_after_release;
    int unknown_running;
    bit fine_ok;
    bit quiet;
    bit locked;
    bit counted;
    int cycles;
    int lock_cycles;
    int want_code;

    initial begin
        // Check outputs in reset with every input unknown
        begin_case("reset_unknown_inputs");
        rst_n = 1'b0;
        #30;
        unknown_during_reset = unknown_bits(0);

        // Release with the clocks running, the mode inputs low and every other input at X
        // A mode input at X leaves the mode itself unknown, so START, DITHER_EN and DATA_EN are held low.
        start = 1'b0;
        dither_en = 1'b0;
        data_en = 1'b0;
        ref_running = 1;
        #1.1;
        div_running = 1;
        #100;
        rst_n = 1'b1;
        repeat (20) @(negedge ref_clock);
        unknown_after_release = unknown_bits(0);

        // Check outputs with inputs driven and clocks running
        rst_n = 1'b0;
        fine_in = IDLE_FINE;
        mask_cycles = 16'd4;
        idle_inputs();
        #100;
        rst_n = 1'b1;
        unknown_running = 0;
        repeat (50) begin
            @(negedge ref_clock);
            unknown_running += unknown_bits(1);
        end
        $display("  unknown bits: %0d in reset and %0d after release with data inputs at X (FINE excluded, it copies FINE_IN),",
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

        // Dither mean at every fraction
        begin_case("dither_mean_every_fraction");
        high_period = P160;
        low_period = P150;
        dither_en = 1'b1;
        for (int fraction = 0; fraction < 32; fraction++) begin
            fine_frac = fraction[4:0];
            repeat (8) @(negedge ref_clock);
            check_dither_mean(fraction, $sformatf("FINE_FRAC %0d", fraction));
        end
        dither_en = 1'b0;
        fine_frac = 5'd19;
        repeat (8) @(negedge ref_clock);
        check_dither_mean(0, "DITHER_EN low");
        fine_frac = 5'd0;
        end_case();

        // Reference quotient against the worked example of 283
        begin_case("dev_code_reference");
        check(exact_code(250, 32768, 123249, 122880, 0, 0) == 283, "the reference quotient is not 283");
        check(exact_code(250, 32768, 123264, 122880, 0, 0) == 272 && exact_code(250, 32768, 123264, 122880, 3846, 1) == 272,
              "a channel count at the estimate's centre does not leave the code at 272");
        end_case();

        // Codes refused below T = 2^14
        begin_case("dev_code_t4");
        estimate_for_code(4, P160, P150, locked);
        check(locked, "expected GAIN_LOCK");
        expect_no_code("T 4");
        end_case();

        begin_case("dev_code_t2048");
        estimate_for_code(2048, P151, P150, locked);
        check(locked, "expected GAIN_LOCK");
        expect_no_code("T 2048");
        end_case();

        begin_case("dev_code_t8192");
        estimate_for_code(8192, P151, P150, locked);
        check(locked, "expected GAIN_LOCK");
        expect_no_code("T 8192");
        end_case();

        // Codes at T = 2^14 and 2^15
        begin_case("dev_code_t16384");
        estimate_for_code(16384, P369, P150, locked);
        check(locked, "expected GAIN_LOCK");
        await_code(200, cycles);
        check_code("T 16384");
        end_case();

        begin_case("dev_code_t32768_deviations");
        estimate_for_code(32768, P369, P150, locked);
        check(locked, "expected GAIN_LOCK");
        lock_cycles = 0;
        while (lock_cycles < 200 && dev_valid !== 1'b1 && dev_error !== 1'b1) begin
            @(negedge ref_clock);
            lock_cycles++;
        end
        $display("  DEV_VALID %0d REF cycles after the estimate's flags", lock_cycles);
        check_code("T 32768");
        foreach (deviations[i]) begin
            change_deviation(deviations[i], cycles);
            check_code($sformatf("T 32768 after %0d cycles", cycles));
        end
        end_case();

        // DELTA_N of zero and below
        begin_case("dev_code_delta_zero");
        estimate_for_code(16384, P150, P150, locked);
        check(est_error === 1'b1, "expected EST_ERROR");
        expect_no_code("T 16384, DELTA_N 0");
        estimate_for_code(4, P160, P160, locked);
        check(locked && delta_n == 18'd0, "expected GAIN_LOCK with DELTA_N 0");
        expect_no_code("T 4, DELTA_N 0");
        end_case();

        begin_case("dev_code_delta_negative");
        estimate_for_code(16384, P150, P369, locked);
        check(est_error === 1'b1, "expected EST_ERROR");
        expect_no_code("T 16384, DELTA_N below 0");
        estimate_for_code(4, P120, P160, locked);
        check(locked && delta_n[17], "expected GAIN_LOCK with DELTA_N below 0");
        expect_no_code("T 4, DELTA_N below 0");
        end_case();

        // Quotient past 8191, then a DEVIATION that fits
        begin_case("dev_code_past_8191");
        deviation = 10'd1023;
        estimate_for_code(32768, P20, P150, locked);
        check(locked, "expected GAIN_LOCK");
        expect_no_code("DEVIATION 1023, DELTA_N near 20");
        check(exact_code(1023, held_length, held_max, held_min, 0, 0) > 8191, "the quotient does not pass 8191");
        change_deviation(100, cycles);
        check(dev_error === 1'b0, "DEV_ERROR stayed high");
        check_code("DEVIATION 100");
        deviation = 10'd250;
        end_case();

        // Channel changes scale the code
        begin_case("channel_change");
        estimate_for_code(32768, P369, P150, locked);
        check(locked, "expected GAIN_LOCK");
        await_code(200, cycles);
        check_code("estimate's channel");
        change_channel(4'd8, 5'd16, 8'd100, 6.4, counted);
        check(counted, "no code after the channel count");
        check_code($sformatf("FINE_IN 100, M %0d", held_channel));
        change_channel(4'd9, 5'd16, 8'd100, 6.9, counted);
        check_code($sformatf("MSB 9, M %0d", held_channel));
        change_channel(4'd9, 5'd3, 8'd100, 6.1, counted);
        check_code($sformatf("LSB 3, M %0d", held_channel));
        change_deviation(500, cycles);
        $display("  scaled code after %0d REF cycles", cycles);
        check_code("DEVIATION 500 at LSB 3");
        deviation = 10'd250;
        change_deviation(250, cycles);
        end_case();

        // Channel word moving again during its count
        begin_case("channel_change_during_count");
        clear_monitor();
        monitoring = 1;
        low_period = 6.5;
        fine_in = 8'd140;
        wait (cnt_mask === 1'b1);
        repeat (300) @(negedge ref_clock);
        lsb = 5'd20;
        await_code(1500, cycles);
        repeat (2) @(negedge ref_clock);
        monitoring = 0;
        check(mask_lengths.size() == 2 && mask_lengths[0] < 1024 && mask_lengths[1] == 1024,
              "the count did not restart with a full mask");
        if (samples.size() >= 1) begin
            held_channel = samples[$];
            check_code($sformatf("restarted count, M %0d", held_channel));
        end else begin
            check(0, "no channel count taken");
        end
        end_case();

        // DIV16 stopped through a channel count, then a DEVIATION change recounts
        begin_case("channel_count_div16_stopped");
        div_running = 0;
        fine_in = 8'd150;
        repeat (2) @(negedge ref_clock);
        await_code(1500, cycles);
        check(dev_error === 1'b1 && dev_valid === 1'b0, "expected DEV_ERROR without DIV16");
        div_running = 1;
        low_period = 6.7;
        clear_monitor();
        monitoring = 1;
        change_deviation(300, cycles);
        await_code(1500, cycles);
        repeat (2) @(negedge ref_clock);
        monitoring = 0;
        check(mask_lengths.size() == 1, "the DEVIATION change did not recount");
        if (samples.size() >= 1) begin
            held_channel = samples[$];
            check_code("recounted");
        end
        deviation = 10'd250;
        change_deviation(250, cycles);
        end_case();

        // Modulation around the channel code
        begin_case("modulation_codes");
        change_channel(4'd8, 5'd16, 8'd128, P150, counted);
        fine_frac = 5'd5;
        data_en = 1'b1;
        tx_data = 1'b1;
        repeat (4) @(negedge ref_clock);
        check_data_bits(40);
        check_held_bit(1, "TX_DATA 1");
        check_held_bit(0, "TX_DATA 0");
        data_en = 1'b0;
        repeat (2) @(negedge ref_clock);
        check(fine === fine_in, "FINE did not return to FINE_IN");
        end_case();

        // Clamps at both ends
        begin_case("clamp_low");
        change_channel(4'd8, 5'd16, 8'd3, P150, counted);
        check(counted, "no code at FINE_IN 3");
        fine_frac = 5'd9;
        data_en = 1'b1;
        check(dev_error === 1'b0, "DEV_ERROR before the clamp");
        check_held_bit(0, "clamped low");
        check(fine === 8'd0 && dev_error === 1'b1, "expected FINE 0 and DEV_ERROR");
        check_held_bit(1, "raised from the low end");
        check(dev_error === 1'b1, "DEV_ERROR did not hold while modulating");
        data_en = 1'b0;
        repeat (2) @(negedge ref_clock);
        check(dev_error === 1'b0, "DEV_ERROR held after modulation stopped");
        end_case();

        begin_case("clamp_high");
        change_channel(4'd8, 5'd16, 8'd252, P150, counted);
        check(counted, "no code at FINE_IN 252");
        fine_frac = 5'd20;
        data_en = 1'b1;
        check_held_bit(1, "clamped high");
        check(fine === 8'd255 && dev_error === 1'b1, "expected FINE 255 and DEV_ERROR");
        data_en = 1'b0;
        repeat (2) @(negedge ref_clock);
        end_case();

        // START during modulation stops it
        begin_case("start_during_modulation");
        change_channel(4'd8, 5'd16, 8'd128, P150, counted);
        data_en = 1'b1;
        tx_data = 1'b1;
        repeat (6) @(negedge ref_clock);
        check(fine !== fine_in, "not modulating");
        estimate_for_code(4, P160, P150, locked);
        check(fine_trace.size() >= 3 && fine_trace[1] == 8'hFF && fine_trace[2] == 8'h00,
              "FINE was not forced through the estimation");
        check(dev_valid === 1'b0 && dev_error === 1'b1, "expected DEV_ERROR after an estimate at T 4");
        check(fine === fine_in, "modulation went on without a code");
        data_en = 1'b0;
        end_case();

        // DATA_EN held through an estimation
        begin_case("data_en_through_estimation");
        data_en = 1'b1;
        tx_data = 1'b1;
        clear_monitor();
        monitoring = 1;
        high_period = P369;
        low_period = P150;
        mask_cycles = 16'd16384;
        @(negedge ref_clock);
        start = 1'b1;
        repeat (4) @(negedge ref_clock);
        start = 1'b0;
        fine_ok = 1;
        while (gain_lock !== 1'b1 && est_error !== 1'b1) begin
            @(negedge ref_clock);
            fine_ok &= fine === 8'hFF || fine === 8'h00 || fine === fine_in;
        end
        lock_cycles = 0;
        while (lock_cycles < 200 && dev_valid !== 1'b1) begin
            fine_ok &= fine === fine_in;
            @(negedge ref_clock);
            lock_cycles++;
        end
        monitoring = 0;
        check(fine_ok, "FINE was modulated before DEV_VALID");
        $display("  DEV_VALID %0d REF cycles after GAIN_LOCK", lock_cycles);
        if (samples.size() == 2) begin
            held_length = 16384;
            held_max = samples[0];
            held_min = samples[1];
            held_scaled = 0;
            held_centre = 0.5 / high_period + 0.5 / low_period;
        end
        check_code("after the estimate");
        repeat (2) @(negedge ref_clock);
        want_code = modulated(1);
        check(fine === want_code[12:5], "modulation did not resume with the new code");
        data_en = 1'b0;
        end_case();

        // DEVIATION changed during modulation
        begin_case("deviation_changed_in_modulation");
        data_en = 1'b1;
        tx_data = 1'b1;
        repeat (4) @(negedge ref_clock);
        deviation = 10'd400;
        repeat (2) @(negedge ref_clock);
        check(dev_valid === 1'b0 && fine === fine_in, "modulation went on with the old code");
        await_code(300, cycles);
        check_code("DEVIATION 400 while modulating");
        check_held_bit(1, "new deviation");
        data_en = 1'b0;
        deviation = 10'd250;
        await_code(300, cycles);
        end_case();

        // DIV16 stopped while dithering
        begin_case("div16_stopped_while_dithering");
        dither_en = 1'b1;
        fine_frac = 5'd11;
        repeat (8) @(negedge ref_clock);
        check_dither_mean(11, "before the stop");
        div_running = 0;
        fine_frac = 5'd19;
        unknown_running = 0;
        repeat (20) begin
            @(negedge ref_clock);
            unknown_running += unknown_bits(1);
        end
        check(unknown_running == 0, "unknown outputs with DIV16 stopped");
        check(fine === fine_in, "FINE left FINE_IN");
        div_running = 1;
        repeat (8) @(negedge ref_clock);
        check_dither_mean(19, "after the restart");
        end_case();

        // Reset in each mode
        begin_case("reset_in_dither_mode");
        rst_n = 1'b0;
        #0.1;
        check(dither === 1'b0 && unknown_bits(1) == 0, "DITHER not low in reset");
        repeat (3) @(negedge ref_clock);
        rst_n = 1'b1;
        repeat (8) @(negedge ref_clock);
        check_dither_mean(19, "after reset");
        check(dev_valid === 1'b0 && dev_error === 1'b0 && dev_code === 13'd0, "deviation flags not cleared");
        dither_en = 1'b0;
        fine_frac = 5'd0;
        end_case();

        begin_case("reset_in_modulation");
        estimate_for_code(16384, P369, P150, locked);
        await_code(200, cycles);
        data_en = 1'b1;
        tx_data = 1'b1;
        repeat (6) @(negedge ref_clock);
        check(fine !== fine_in, "not modulating");
        rst_n = 1'b0;
        #0.1;
        check(fine === fine_in && dev_valid === 1'b0 && dev_error === 1'b0 && dev_code === 13'd0,
              "modulation not cleared in reset");
        repeat (3) @(negedge ref_clock);
        rst_n = 1'b1;
        repeat (40) @(negedge ref_clock);
        check(fine === fine_in && dev_valid === 1'b0 && unknown_bits(1) == 0, "activity after reset");
        check_dither_mean(0, "after reset");
        data_en = 1'b0;
        end_case();

        begin_case("reset_in_channel_count");
        estimate_for_code(16384, P369, P150, locked);
        await_code(200, cycles);
        fine_in = 8'd60;
        wait (cnt_mask === 1'b1);
        repeat (100) @(negedge ref_clock);
        rst_n = 1'b0;
        #0.1;
        check(cnt_mask === 1'b0 && count === 17'd0 && dev_valid === 1'b0, "count not stopped in reset");
        repeat (3) @(negedge ref_clock);
        rst_n = 1'b1;
        clear_monitor();
        monitoring = 1;
        repeat (60) @(negedge ref_clock);
        monitoring = 0;
        check(mask_lengths.size() == 0 && mask_run == 0 && dev_valid === 1'b0 && unknown_bits(1) == 0,
              "activity after reset");
        fine_in = IDLE_FINE;
        end_case();

        $display("dither_mean_errors = %0d", dither_mean_errors);
        $display("dev_code_errors = %0d", dev_code_errors);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
