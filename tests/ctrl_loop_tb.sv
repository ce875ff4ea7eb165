`timescale 1ns / 1ps

// Integrator reset after a load or test entry at every counter phase, and
// the coarse re-centre of the loop integrator.
module ctrl_loop_tb;

    logic clk = 1'b0;
    logic rst_n;
    logic en = 1'b0;
    logic test = 1'b0, load = 1'b0, force_alt = 1'b0;
    logic [9:0] code_in = 10'd0;
    logic [7:0] trim = 8'd0;
    logic dec = 1'b0;
    logic ana_en, drv_d, chin_d, chout_d, smp, rst_int, bit_out, bit_strobe;
    logic [3:0] coarse;
    logic [5:0] fine;
    logic [9:0] code_out;

    localparam int FINE_SHIFT = 36;

    int passed = 0;
    int failed = 0;

    rcref_ctrl dut (.*);

    always begin
        #30;
        if (ana_en) clk = !clk;
        else clk = 1'b0;
    end

    task automatic check(input bit condition, input string what);
        if (condition) passed++;
        else begin
            failed++;
            $display("FAIL %0t: %s", $time, what);
        end
    endtask

    task automatic periods(input int count);
        repeat (count * 32) @(posedge clk);
    endtask

    // Counts rst_int over four periods from the request and returns the
    // counter phase at which the request was seen.
    task automatic watch_reset(output int phase, output int high_cycles, output int pulses,
                               output int wait_cycles);
        bit seen = 0;
        bit previous = rst_int;
        phase = -1;
        high_cycles = 0;
        pulses = 0;
        wait_cycles = -1;
        for (int cycle = 0; cycle < 4 * 32; cycle++) begin
            @(negedge clk);
            if (!seen && ((dut.load_s && !dut.load_seen) || (dut.test_s && !dut.test_seen))) begin
                seen = 1;
                phase = dut.n;
                cycle = 0;
            end
            @(posedge clk);
            #1;
            if (seen) begin
                if (rst_int) high_cycles++;
                if (rst_int && !previous) begin
                    pulses++;
                    if (wait_cycles < 0) wait_cycles = cycle;
                end
            end
            previous = rst_int;
        end
    endtask

    bit [31:0] load_phases, test_phases;
    int phase, high_cycles, pulses, wait_cycles;

    initial begin
        #1 rst_n = 1'b0;
        #100 rst_n = 1'b1;
        #50 en = 1'b1;
        test = 1'b1;
        periods(8);

        // a load at every counter phase
        load_phases = 0;
        for (int start = 0; start < 32; start++) begin
            @(posedge clk);
            while (dut.n != start[4:0]) @(posedge clk);
            #5 code_in = 10'(start * 29);
            load = 1'b1;
            watch_reset(phase, high_cycles, pulses, wait_cycles);
            load = 1'b0;
            if (phase >= 0) load_phases[phase] = 1'b1;
            check(phase >= 0, $sformatf("load from n = %0d seen", start));
            check(pulses == 1 && high_cycles == 32,
                  $sformatf("one reset period after a load at n = %0d (%0d pulses, %0d cycles)",
                            phase, pulses, high_cycles));
            check(wait_cycles <= 32, $sformatf("reset starts at the next period end (n = %0d)", phase));
            check(code_out == 10'(start * 29), "code loaded");
            periods(1);
        end
        check(load_phases == 32'hFFFF_FFFF, $sformatf("loads at every phase (%h)", load_phases));

        // test entry at every counter phase
        test_phases = 0;
        for (int start = 0; start < 32; start++) begin
            test = 1'b0;
            periods(1);
            @(posedge clk);
            while (dut.n != start[4:0]) @(posedge clk);
            #5 test = 1'b1;
            watch_reset(phase, high_cycles, pulses, wait_cycles);
            if (phase >= 0) test_phases[phase] = 1'b1;
            check(phase >= 0, $sformatf("test entry from n = %0d seen", start));
            check(pulses == 1 && high_cycles == 32,
                  $sformatf("one reset period after test entry at n = %0d (%0d pulses, %0d cycles)",
                            phase, pulses, high_cycles));
            check(wait_cycles <= 32, $sformatf("reset starts at the next period end (n = %0d)", phase));
        end
        check(test_phases == 32'hFFFF_FFFF, $sformatf("test entries at every phase (%h)", test_phases));

        // re-centre upwards: fine reaches 52, coarse steps up, fine drops by the shift
        code_in = {4'd5, 6'd50};
        load = 1'b1;
        periods(1);
        load = 1'b0;
        dec = 1'b0;
        periods(1);
        test = 1'b0;
        while (coarse == 4'd5) @(posedge clk);
        @(negedge clk);
        check(coarse == 4'd6 && fine == 6'(52 - FINE_SHIFT),
              $sformatf("re-centre up gives 6,%0d (%0d,%0d)", 52 - FINE_SHIFT, coarse, fine));

        // and downwards below 12
        test = 1'b1;
        periods(1);
        code_in = {4'd9, 6'd13};
        load = 1'b1;
        periods(1);
        load = 1'b0;
        dec = 1'b1;
        periods(1);
        test = 1'b0;
        while (coarse == 4'd9) @(posedge clk);
        @(negedge clk);
        check(coarse == 4'd8 && fine == 6'(11 + FINE_SHIFT),
              $sformatf("re-centre down gives 8,%0d (%0d,%0d)", 11 + FINE_SHIFT, coarse, fine));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #5_000_000;
        $display("FAIL: time-out");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
