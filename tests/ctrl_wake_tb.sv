`timescale 1ns / 1ps

// Disable and wake of rcref_ctrl with the clock stopped by ana_en, as the
// ring stops it: the loop holds, the code is kept, and the first period
// after wake resets the integrator. Before the first disable, chout_d must
// move only with the rise of drv_d.
module ctrl_wake_tb;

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

    int passed = 0;
    int failed = 0;

    rcref_ctrl dut (.*);

    // the ring runs only while ana_en is high
    always begin
        #30;
        if (ana_en) clk = !clk;
        else clk = 1'b0;
    end

    // frequency above the lock point while the code exceeds 530
    always @(posedge clk) dec <= (code_out > 10'd530);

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

    logic [9:0] kept;
    int resets, updates, stopped_edges;
    time t_fall;
    int chop_moves, chop_apart;
    logic last_drv, last_chout;

    initial begin
        #1 rst_n = 1'b0;
        #100 rst_n = 1'b1;
        #50 en = 1'b1;

        // chout_d moves every second period, on the edge where drv_d rises
        chop_moves = 0;
        chop_apart = 0;
        last_drv = drv_d;
        last_chout = chout_d;
        repeat (60 * 32) begin
            @(posedge clk);
            #1;
            if (chout_d != last_chout) begin
                chop_moves++;
                if (!(drv_d && !last_drv)) chop_apart++;
            end
            last_drv = drv_d;
            last_chout = chout_d;
        end
        check(chop_moves >= 25 && chop_moves <= 30, $sformatf("chout_d moves every second period (%0d moves)", chop_moves));
        check(chop_apart == 0, $sformatf("chout_d moves with the rise of drv_d (%0d apart)", chop_apart));
        check(code_out != 10'd512, "the loop moved the code");

        // disable at a few counter phases
        for (int phase = 0; phase < 32; phase += 7) begin
            @(posedge clk);
            while (dut.n != phase[4:0]) @(posedge clk);
            #5 en = 1'b0;
            t_fall = $time;
            wait (!ana_en);
            check(dut.n == 5'd16, $sformatf("run cleared at n = 16 (phase %0d)", phase));
            check(($time - t_fall) < 60 * 36, "run cleared within 36 cycles");
            kept = code_out;
            check(dut.wake, "wake flag set with run");

            // clock stopped for 5 us
            stopped_edges = 0;
            fork
                begin
                    #5000;
                end
                forever begin
                    @(posedge clk);
                    stopped_edges++;
                end
            join_any
            disable fork;
            check(stopped_edges == 0, "no clock while disabled");
            check(code_out == kept, "code kept while disabled");

            // wake
            en = 1'b1;
            resets = 0;
            updates = 0;
            for (int cycle = 0; cycle < 4 * 32 + 2; cycle++) begin
                @(posedge clk);
                if (rst_int) resets++;
                if (code_out != kept) updates++;
            end
            check(resets >= 31 && resets <= 33, $sformatf("rst_int for one period after wake (%0d cycles)", resets));
            check(updates == 0, "loop held four periods after wake");
            periods(6);
            check(!dut.wake, "wake released");
        end

        // test mode load
        test = 1'b1;
        periods(1);
        code_in = 10'h2A5;
        load = 1'b1;
        periods(1);
        load = 1'b0;
        periods(3);
        check(code_out == 10'h2A5, "test mode loads code_in");
        periods(4);
        check(code_out == 10'h2A5, "test mode freezes the loop");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #2_000_000;
        $display("FAIL: time-out");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
