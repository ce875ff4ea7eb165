`timescale 1ns / 1ps

module logic_reset_tb;

    logic clk, rst_n, en, test, load, force_alt, dec;
    logic [9:0] code_in;
    logic [7:0] trim;
    logic ana_en, drv_d, chin_d, chout_d, smp, rst_int, bit_out, bit_strobe;
    logic [3:0] coarse;
    logic [5:0] fine;
    logic [9:0] code_out;

    rcref_ctrl dut (.*);

    logic [27:0] outputs;
    assign outputs = {ana_en, drv_d, chin_d, chout_d, smp, rst_int, coarse, fine,
                      bit_out, bit_strobe, code_out};

    // unknown output bits from the first reset on
    bit armed = 1'b0;
    logic [27:0] unknown_bits = '0;
    int samples = 0;
    int unknown_samples = 0;

    // Read at every output change and every 5 ns. An unknown is read again
    // 1 ps later, so that the order of events within a time step does not
    // count.
    task automatic inspect;
        samples++;
        if ($isunknown(outputs)) #0.001;
        if ($isunknown(outputs)) begin
            if (unknown_samples < 10) $display("unknown at %0t: %b", $time, outputs);
            unknown_samples++;
            for (int i = 0; i < 28; i++)
                if ($isunknown(outputs[i])) unknown_bits[i] = 1'b1;
        end
    endtask

    always @(outputs) if (armed) inspect;

    initial forever begin
        #5;
        if (armed) inspect;
    end

    // Clock: unknown, then free with random half periods and runts while
    // reset is held, then the ring's, which runs only while ana_en is high.
    typedef enum {CLOCK_UNKNOWN, CLOCK_FREE, CLOCK_RING} clock_mode_t;
    clock_mode_t clock_mode = CLOCK_UNKNOWN;

    initial begin
        clk = 1'bx;
        forever begin
            case (clock_mode)
                CLOCK_UNKNOWN: begin
                    clk = 1'bx;
                    #7;
                end
                CLOCK_FREE: begin
                    clk = !clk;
                    if (clk === 1'bx) clk = 1'b0;
                    #($urandom_range(40, 1) * 0.77);
                end
                CLOCK_RING: begin
                    if (ana_en === 1'b1) begin
                        clk = (clk === 1'b1) ? 1'b0 : 1'b1;
                        #($urandom_range(35, 25));
                    end else begin
                        clk = 1'b0;
                        @(ana_en);
                    end
                end
            endcase
        end
    end

    // en stays known, because ana_en is en OR run; the rest go unknown
    // while reset is held
    task automatic inputs_unknown;
        test = 1'bx;
        load = 1'bx;
        force_alt = 1'bx;
        dec = 1'bx;
        code_in = 'x;
        trim = 'x;
    endtask

    task automatic inputs_random;
        test = $urandom_range(1, 0);
        load = $urandom_range(1, 0);
        force_alt = $urandom_range(1, 0);
        dec = $urandom_range(1, 0);
        code_in = $urandom;
        trim = $urandom;
    endtask

    // inputs that change at random while running
    bit running = 1'b0;

    initial forever begin
        #($urandom_range(90, 1) * 0.5);
        if (running) begin
            dec = $urandom_range(1, 0);
            if ($urandom_range(40, 0) == 0) code_in = $urandom;
            if ($urandom_range(40, 0) == 0) trim = $urandom;
            if ($urandom_range(200, 0) == 0) test = !test;
            if ($urandom_range(100, 0) == 0) load = !load;
            if ($urandom_range(200, 0) == 0) force_alt = !force_alt;
            if ($urandom_range(400, 0) == 0) en = !en;
        end
    end

    // en toggles while reset is held
    bit toggling = 1'b0;

    initial forever begin
        #($urandom_range(60, 1) * 0.3);
        if (toggling) en = !en;
    end

    int resets = 0;

    task automatic assert_reset(input int held_ns, input clock_mode_t mode);
        running = 1'b0;
        rst_n = 1'b0;
        armed = 1'b1;
        resets++;
        inputs_unknown;
        toggling = 1'b1;
        clock_mode = mode;
        #(held_ns);
        toggling = 1'b0;
        inputs_random;
        clock_mode = CLOCK_RING;
        #($urandom_range(9, 0) * 0.37);
        rst_n = 1'b1;
        running = 1'b1;
    endtask

    initial begin
        rst_n = 1'bx;
        en = 1'bx;
        inputs_unknown;
        #40;

        // first reset with the clock unknown, then a free clock
        en = 1'b0;
        assert_reset(300, CLOCK_UNKNOWN);
        #20000;
        assert_reset(500, CLOCK_FREE);
        #50000;

        // resets of random length at random moments
        for (int i = 0; i < 300; i++) begin
            if ($urandom_range(3, 0) == 0) assert_reset($urandom_range(200, 1), CLOCK_UNKNOWN);
            else assert_reset($urandom_range(200, 1), CLOCK_FREE);
            #($urandom_range(30000, 100));
        end

        $display("resets = %0d", resets);
        $display("samples = %0d", samples);
        $display("unknown_samples = %0d", unknown_samples);
        $display("unknown_outputs = %0d", $countones(unknown_bits));
        $finish;
    end

endmodule
