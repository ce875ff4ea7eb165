`timescale 1ns / 1ps

module logic_tb;

    logic rst_n = 1'b1, en = 1'b0, test = 1'b0, load = 1'b0, force_alt = 1'b0;
    logic [9:0] code_in = 10'd0;
    logic [7:0] trim = 8'd0;
    logic clk_out, bit_out, bit_strobe;
    logic [9:0] code_out;

    rcref_model model (.*);

    int checks = 0;
    int failures = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %0.3f ms: %s", $realtime * 1e-6, what);
        end
    endtask

    // Position of a code on the loop's own scale. A re-centre keeps it,
    // so one update moves it by at most one.
    function automatic int position(input logic [9:0] code);
        return 36 * code[9:6] + code[5:0];
    endfunction

    // one record a period, just after the strobe
    localparam int MOST = 60000;
    int count = 0;
    int position_log [0:MOST-1];
    int code_log [0:MOST-1];
    bit bit_log [0:MOST-1];
    bit reference_log [0:MOST-1];
    realtime time_log [0:MOST-1];
    bit watch_steps = 1'b0;

    // A step of the high gear can move the code by two.
    int most_step = 2;

    always @(posedge bit_strobe) begin
        #1;
        // Icarus 13 reads $isunknown of a concatenation as 1, so each
        // output is tested alone.
        if ($isunknown(bit_out) || $isunknown(code_out))
            check(1'b0, "bit_out or code_out unknown at a strobe");
        else if (count < MOST) begin
            position_log[count] = position(code_out);
            code_log[count] = code_out;
            bit_log[count] = bit_out;
            reference_log[count] = model.ctrl.ref_sel;
            time_log[count] = $realtime;
            if (watch_steps && count > 0 && (position_log[count] - position_log[count - 1] > most_step
                                             || position_log[count - 1] - position_log[count] > most_step))
                check(1'b0, $sformatf("code moved from %0d to %0d in one period",
                                      code_log[count - 1], code_log[count]));
            most_step = model.ctrl.high_gear ? 2 : 1;
            count++;
        end else begin
            check(1'b0, "period log full");
            $finish;
        end
    end

    // strobe once a period, one cycle wide, bit_out changing only with it
    bit watch_strobe = 1'b0;
    int since_strobe = -1;
    logic strobe_last = 1'b0, bit_last = 1'b0;

    always @(posedge clk_out) begin
        #1;
        if (watch_strobe) begin
            if (since_strobe >= 0) since_strobe++;
            if (bit_strobe) begin
                check(!strobe_last, "bit_strobe high for more than one cycle");
                if (since_strobe >= 0)
                    check(since_strobe == 32, $sformatf("%0d cycles between strobes", since_strobe));
                since_strobe = 0;
            end else if (since_strobe >= 0) begin
                check(bit_out === bit_last, "bit_out changed without a strobe");
            end
        end else begin
            since_strobe = -1;
        end
        strobe_last = bit_strobe;
        bit_last = bit_out;
    end

    task automatic run_periods(input int periods);
        int target;
        target = count + periods;
        wait (count >= target);
    endtask

    // counter phase n from the strobe, which rises as n becomes 2
    task automatic wait_phase(input int phase);
        @(posedge bit_strobe);
        repeat ((phase + 30) % 32) @(posedge clk_out);
        #5;
    endtask

    // Target density measured over the last periods. Each update adds
    // (mu_t - bit)/8 fine codes, so the ones plus 8 times the code's change
    // over the window estimate mu_t to within 8/window.
    function automatic real density_estimate(input int window);
        int ones, first;
        first = count - 1 - window;
        ones = 0;
        for (int k = first; k < count - 1; k++) ones += bit_log[k];
        return (ones + 8.0 * (position_log[count - 1] - position_log[first])) / window;
    endfunction

    function automatic real mean_frequency(input int window);
        return 32.0 * window / ((time_log[count - 1] - time_log[count - 1 - window]) * 1e-9);
    endfunction

    function automatic int position_span(input int window);
        int low, high;
        low = position_log[count - 1];
        high = low;
        for (int k = count - window; k < count; k++) begin
            if (position_log[k] < low) low = position_log[k];
            if (position_log[k] > high) high = position_log[k];
        end
        return high - low;
    endfunction

    // Time from a record to the last period outside +-0.2% of the settled
    // frequency, in ms
    function automatic real lock_ms(input int first, input real settled);
        int last_out;
        real frequency;
        last_out = first;
        for (int k = first; k < count - 1; k++) begin
            frequency = 32.0 / ((time_log[k + 1] - time_log[k]) * 1e-9);
            if (frequency > settled * 1.002 || frequency < settled * 0.998) last_out = k + 1;
        end
        return (time_log[last_out] - time_log[first]) * 1e-6;
    endfunction

    function automatic bit at_clamp(input int window);
        for (int k = count - window; k < count; k++)
            if (code_log[k] == 0 || code_log[k] == 1023) return 1'b1;
        return 1'b0;
    endfunction

    // settled lock at the present trim
    localparam int WINDOW = 1024;

    task automatic settle(input int periods, input string label, output real frequency);
        real mu_target, mu_seen;
        mu_target = (128.0 + $signed(trim)) / 256.0;
        run_periods(periods);
        mu_seen = density_estimate(WINDOW);
        frequency = mean_frequency(WINDOW);
        $display("%s: code %0d, %.6f MHz, density %.4f against mu_t %.4f",
                 label, code_out, frequency * 1e-6, mu_seen, mu_target);
        check(!at_clamp(WINDOW), $sformatf("%s: locked away from the clamps", label));
        check(mu_seen > mu_target - 0.01 && mu_seen < mu_target + 0.01,
              $sformatf("%s: density %.4f against mu_t %.4f", label, mu_seen, mu_target));
        check(position_span(256) <= 4,
              $sformatf("%s: code within +-2 over 256 periods (span %0d)", label, position_span(256)));
    endtask

    task automatic enter_test;
        test = 1'b1;
        run_periods(2);
    endtask

    // cycles of rst_int over the next periods
    task automatic count_resets(input int periods, output int cycles);
        cycles = 0;
        fork
            run_periods(periods);
            forever begin
                @(posedge clk_out);
                #1 if (model.ctrl.rst_int) cycles++;
            end
        join_any
        disable fork;
    endtask

    task automatic load_code(input logic [9:0] code);
        int cycles;
        watch_steps = 1'b0;
        code_in = code;
        load = 1'b1;
        count_resets(3, cycles);
        load = 1'b0;
        check(code_out === code, $sformatf("load takes code_in %0d (code_out %0d)", code, code_out));
        check(cycles == 32, $sformatf("a load resets the integrator for one period (%0d cycles)", cycles));
        watch_steps = 1'b1;
    endtask

    task automatic start;
        #1 rst_n = 1'b0;
        en = 1'b0;
        test = 1'b0;
        load = 1'b0;
        force_alt = 1'b0;
        trim = 8'd0;
        #100 rst_n = 1'b1;
        #100 en = 1'b1;
    endtask

    // lock from 512, trim, test mode, disable and wake, trim near the update
    real f_trim0, f_low, f_high;
    int first;
    logic [9:0] locked, frozen, kept, stopped_code;
    int reset_cycles, edges, ones;

    task automatic main_case;
        start;
        enter_test;
        load_code(10'd512);
        first = count;
        test = 1'b0;
        watch_steps = 1'b1;
        settle(4000, "lock from 512 at trim 0", f_trim0);
        $display("lock from 512 at trim 0: within +-0.2%% after %.3f ms", lock_ms(first, f_trim0));
        locked = code_out;

        // trim moves the lock point
        trim = -8'sd33;
        first = count;
        settle(4000, "trim -33", f_low);
        $display("trim -33: within +-0.2%% after %.3f ms", lock_ms(first, f_low));
        check(f_low < f_trim0 * 0.97, $sformatf("trim -33 lowers the frequency (%.6f MHz)", f_low * 1e-6));
        trim = 8'sd20;
        settle(4000, "trim +20", f_high);
        check(f_high > f_trim0 * 1.02, $sformatf("trim +20 raises the frequency (%.6f MHz)", f_high * 1e-6));
        trim = 8'd0;
        settle(4000, "trim back to 0", f_trim0);
        locked = code_out;

        // test mode freezes the code and requests the integrator reset
        test = 1'b1;
        count_resets(3, reset_cycles);
        check(reset_cycles == 32, $sformatf("test entry resets the integrator for one period (%0d cycles)",
                                            reset_cycles));
        frozen = code_out;
        run_periods(16);
        check(position_span(16) == 0 && code_out == frozen, "test mode freezes the code");

        // load, and force_alt at a code above and below the lock
        load_code(10'h2A5);
        run_periods(8);
        check(code_out === 10'h2A5, "a loaded code is held in test mode");

        watch_strobe = 1'b1;
        load_code({locked[9:6] < 4'd14 ? locked[9:6] + 4'd2 : 4'd15, locked[5:0]});
        force_alt = 1'b1;
        run_periods(4);
        first = count;
        run_periods(16);
        ones = 0;
        for (int k = first; k < count; k++) ones += bit_log[k];
        check(ones >= 15, $sformatf("force_alt above the lock gives ones (%0d of 16)", ones));
        for (int k = first + 1; k < count; k++)
            check(reference_log[k] != reference_log[k - 1], "force_alt alternates the reference");
        force_alt = 1'b0;
        run_periods(4);
        first = count;
        run_periods(32);
        ones = 0;
        for (int k = first; k < count; k++) ones += bit_log[k];
        check(ones > 16 && ones < 30,
              $sformatf("the reference follows the bit without force_alt (%0d ones of 32)", ones));

        load_code({locked[9:6] > 4'd1 ? locked[9:6] - 4'd2 : 4'd0, locked[5:0]});
        force_alt = 1'b1;
        run_periods(4);
        first = count;
        run_periods(16);
        ones = 0;
        for (int k = first; k < count; k++) ones += bit_log[k];
        check(ones <= 1, $sformatf("force_alt below the lock gives zeros (%0d ones of 16)", ones));
        force_alt = 1'b0;
        watch_strobe = 1'b0;

        // back to the loop, with the strobe watched in normal running
        load_code(locked);
        test = 1'b0;
        run_periods(8);
        watch_strobe = 1'b1;
        settle(4000, "lock after test mode", f_trim0);
        watch_strobe = 1'b0;

        // disable at several counter phases
        for (int phase = 0; phase < 32; phase += 5) begin
            wait_phase(phase);
            kept = code_out;
            en = 1'b0;
            edges = 0;
            fork
                forever begin
                    @(posedge clk_out);
                    edges++;
                end
                #5000;
            join_any
            disable fork;
            // run clears on the edge that leaves n = 16, once en_s is low
            check(edges == (phase <= 13 ? 16 - phase : 48 - phase),
                  $sformatf("clock stops after %0d edges from n = %0d", edges, phase));
            stopped_code = code_out;
            check(position(stopped_code) - position(kept) <= 1 && position(kept) - position(stopped_code) <= 1,
                  $sformatf("code kept on disable at n = %0d (%0d to %0d)", phase, kept, stopped_code));
            edges = 0;
            fork
                forever begin
                    @(clk_out or bit_strobe or code_out);
                    edges++;
                end
                #20000;
            join_any
            disable fork;
            check(edges == 0, $sformatf("nothing moves while disabled (%0d changes)", edges));

            en = 1'b1;
            first = count;
            run_periods(4);
            check(code_out === stopped_code, $sformatf("code held over the wake at n = %0d", phase));
            run_periods(8);
            for (int k = first; k < count; k++)
                check(position_log[k] - position(stopped_code) <= 2 && position(stopped_code) - position_log[k] <= 2,
                      $sformatf("code within +-2 of the kept code after the wake from n = %0d", phase));
        end
        settle(1200, "lock after the wakes", f_trim0);

        // Trim toggled between 127 and -128 on every edge from n = 0 to 4,
        // around the update, and steady at 0 elsewhere: it must never load.
        for (int period = 0; period < 1200; period++) begin
            wait_phase(0);
            repeat (5) begin
                trim = (trim == 8'h7F) ? 8'h80 : 8'h7F;
                @(posedge clk_out);
                #1;
            end
            trim = 8'd0;
        end
        check(density_estimate(WINDOW) > 0.49 && density_estimate(WINDOW) < 0.51,
              $sformatf("trim toggled near the update never loads (density %.4f)", density_estimate(WINDOW)));

        // trim changing on every edge, then settling at -33
        for (int cycle = 0; cycle < 64 * 32; cycle++) begin
            @(posedge clk_out);
            #(cycle % 29 + 1) trim = $urandom;
        end
        trim = -8'sd33;
        settle(4000, "trim -33 after changes on every edge", f_low);
    endtask

    // a die whose lock lies beyond an end of the DCO's range
    task automatic clamp_case(input logic signed [7:0] push, input logic [9:0] end_code);
        int at_end;
        start;
        trim = push;
        watch_steps = 1'b1;
        run_periods(3000);
        at_end = 0;
        for (int k = count - 512; k < count; k++) at_end += (code_log[k] == end_code);
        check(at_end == 512, $sformatf("code held at %0d over 512 periods (%0d)", end_code, at_end));
        for (int k = 1; k < count; k++)
            if (code_log[k] != code_log[k - 1] && code_log[k - 1] == end_code)
                check(1'b0, $sformatf("code left %0d for %0d", end_code, code_log[k]));
        for (int k = 0; k < count; k++)
            if (code_log[k] == end_code) begin
                $display("clamp at %0d reached after %0d periods", end_code, k);
                break;
            end
    endtask

    string name;

    initial begin
        if (!$value$plusargs("case=%s", name)) name = "main";
        if (name == "main") main_case;
        else if (name == "clamp_top") clamp_case(8'sd127, 10'd1023);
        else if (name == "clamp_bottom") clamp_case(-8'sd128, 10'd0);
        else check(1'b0, {"unknown case ", name});
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #400_000_000;
        check(1'b0, "time-out");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
