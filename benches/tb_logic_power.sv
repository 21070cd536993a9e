// Logic switching activity for the power figures

`timescale 1ns / 1ps

module tb_logic_power;

    localparam real REF_PERIOD = 25.0;
    localparam real PERIOD_HIGH = 819200.0 / 123249.0;
    localparam real PERIOD_LOW = 25.0 / 3.75;
    localparam int MODULATION_CYCLES = 2000;
    localparam int BIT_CYCLES = 40;

    logic        ref_clock = 1'b0;
    logic        div16 = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [15:0] mask_cycles = 16'd4096;
    logic [7:0]  fine_in = 8'd128;
    logic [4:0]  fine_frac = 5'd5;
    logic        dither_en = 1'b0;
    logic        data_en = 1'b0;
    logic        tx_data = 1'b0;
    logic [9:0]  deviation = 10'd250;
    logic [3:0]  msb = 4'd8;
    logic [4:0]  lsb = 5'd16;
    wire  [7:0]  fine;
    wire         dither;
    wire  [17:0] delta_n;
    wire         gain_lock;
    wire         est_error;
    wire  [12:0] dev_code;
    wire         dev_valid;
    wire         dev_error;
    wire  [16:0] count;
    wire         overflow;
    wire         cnt_mask;

    dco_logic dut (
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

    // Clocks, DIV16 faster with FINE all high
    always #(REF_PERIOD / 2.0) ref_clock = !ref_clock;

    always begin
        #(((fine === 8'hFF) ? PERIOD_HIGH : PERIOD_LOW) / 2.0);
        div16 = !div16;
    end

    // Run one estimation with inputs changed on the falling REF edge, bounded in REF cycles
    task automatic estimate(input int length);
        int cycles;
        mask_cycles = length[15:0];
        @(negedge ref_clock);
        start = 1'b1;
        repeat (4) @(negedge ref_clock);
        start = 1'b0;
        cycles = 0;
        while (cycles < 2 * length + 100 && gain_lock !== 1'b1 && est_error !== 1'b1) begin
            @(negedge ref_clock);
            cycles++;
        end
    endtask

    string scenario;
    string vcd;

    initial begin
        if (!$value$plusargs("scenario=%s", scenario) || !$value$plusargs("vcd=%s", vcd)) begin
            $display("power bench: give +scenario=estimation or modulation and +vcd=FILE");
            $finish;
        end
        repeat (4) @(negedge ref_clock);
        rst_n = 1'b1;
        repeat (4) @(negedge ref_clock);

        // Record one estimation at T = 4096
        if (scenario == "estimation") begin
            $display("power bench: estimation at T = 4096");
            $dumpfile(vcd);
            $dumpvars(0, dut);
            estimate(4096);
            $display("power bench: GAIN_LOCK %b, DELTA_N %0d at %0t", gain_lock, $signed(delta_n), $time);
            if (gain_lock === 1'b1)
                $display("power bench: recorded");
            $finish;
        end

        // Record modulation at 1 Mb/s after an estimate at T = 16384, with the dither running
        if (scenario == "modulation") begin
            $display("power bench: estimation at T = 16384, then modulation");
            estimate(16384);
            repeat (100) @(negedge ref_clock);
            $display("power bench: DEV_CODE %0d, DEV_VALID %b", dev_code, dev_valid);
            data_en = 1'b1;
            $dumpfile(vcd);
            $dumpvars(0, dut);
            for (int i = 0; i < MODULATION_CYCLES; i++) begin
                if (i % BIT_CYCLES == 0)
                    tx_data = ((i / BIT_CYCLES) * 37 + 11) % 7 < 3;
                @(negedge ref_clock);
            end
            $display("power bench: FINE %0d, DEV_ERROR %b at %0t", fine, dev_error, $time);
            if (dev_valid === 1'b1 && dev_error === 1'b0)
                $display("power bench: recorded");
            $finish;
        end

        $display("power bench: unknown scenario %s", scenario);
        $finish;
    end

endmodule
