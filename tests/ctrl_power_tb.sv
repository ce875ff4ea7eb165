`timescale 1ns / 1ps

// Switching workload of the routed rcref_ctrl for its power run: en high,
// trim 0, and the decisions of a loop locked at a fractional code near the
// reset code. Each smp edge draws the next decision from a first-order
// modulator whose density moves 0.0019 per fine code (0.019 per 1% of
// frequency, 0.1% a fine step). The run dumps every net over 64 drive
// periods to +vcd at the clock period +period_ns, once the loop's gear has
// dropped to K after its first 2048 updates.
module ctrl_power_tb;

    localparam int FINE_SHIFT = 36;
    localparam real LOCK_CODE = 8 * FINE_SHIFT + 32.3;
    localparam real DENSITY_PER_CODE = 0.0019;
    localparam int START_PERIOD = 2064;
    localparam int DUMP_PERIODS = 64;

    real period_ns;
    string vcd;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic dec = 1'b0;
    logic ana_en, drv_d, chin_d, chout_d, smp, rst_int, bit_out, bit_strobe;
    logic [3:0] coarse;
    logic [5:0] fine;
    logic [9:0] code_out;

    rcref_ctrl dut (
        .clk, .rst_n, .en(1'b1), .test(1'b0), .load(1'b0), .force_alt(1'b0),
        .code_in(10'd0), .trim(8'd0), .dec,
        .ana_en, .drv_d, .chin_d, .chout_d, .smp, .rst_int,
        .coarse, .fine, .bit_out, .bit_strobe, .code_out
    );

    initial begin
        if (!$value$plusargs("period_ns=%f", period_ns) || period_ns < 20.0 || period_ns > 200.0)
            $fatal(1, "no DCO period in +period_ns");
        if (!$value$plusargs("vcd=%s", vcd))
            $fatal(1, "no output in +vcd");
    end

    always begin
        #(period_ns / 2.0);
        clk = ana_en ? !clk : 1'b0;
    end

    // locked modulator; the latch answers 10 ns after smp rises
    real phase = 0.5;
    real density;
    int ones = 0;
    int decisions = 0;
    always @(posedge smp) begin
        density = 0.5 + DENSITY_PER_CODE * (coarse * FINE_SHIFT + fine - LOCK_CODE);
        phase = phase + density;
        #10;
        if (phase >= 1.0) begin
            phase = phase - 1.0;
            dec = 1'b1;
            ones++;
        end else begin
            dec = 1'b0;
        end
        decisions++;
    end

    int lowest = 1023;
    int highest = 0;
    initial begin
        #(3.2 * period_ns) rst_n = 1'b1;
        repeat (START_PERIOD * 32) @(posedge clk);
        $dumpfile(vcd);
        $dumpvars(0, dut);
        repeat (DUMP_PERIODS) begin
            repeat (32) @(posedge clk);
            if (coarse * FINE_SHIFT + fine < lowest) lowest = coarse * FINE_SHIFT + fine;
            if (coarse * FINE_SHIFT + fine > highest) highest = coarse * FINE_SHIFT + fine;
        end
        $dumpoff;
        $display("decisions %0d, ones %0d, code %0d to %0d", decisions, ones, lowest, highest);
        if (decisions < DUMP_PERIODS || lowest < LOCK_CODE - 2 || highest > LOCK_CODE + 2)
            $fatal(1, "the loop did not hold its lock");
        $display("workload done");
        $finish;
    end

endmodule
