`timescale 1ns / 1fs

// Runs rcref_model in one of two modes.
// +mode=lock: loads +code (default 512) in test mode, releases test and
// prints every decision as "strobe TIME CODE" for +ms milliseconds.
// +mode=null: forced alternation in test mode; prints the change of vod
// over 16 drive periods, from the second drive period after the
// integrator reset, as "charge VALUE".
module model_tb;

    logic       rst_n, en, test, load, force_alt;
    logic [9:0] code_in;
    logic [7:0] trim;
    logic       clk_out, bit_out, bit_strobe;
    logic [9:0] code_out;

    rcref_model model (.*);

    string mode;
    int code, trim_value;
    real ms, vod_start;

    initial begin
        if (!$value$plusargs("mode=%s", mode)) mode = "lock";
        if (!$value$plusargs("code=%d", code)) code = 512;
        if (!$value$plusargs("trim=%d", trim_value)) trim_value = 0;
        if (!$value$plusargs("ms=%f", ms)) ms = 10.0;
        if (trim_value < -128 || trim_value > 127) $fatal(1, "model_tb: trim %0d out of range", trim_value);

        rst_n = 1'b0;
        en = 1'b1;
        test = 1'b1;
        load = 1'b0;
        force_alt = (mode == "null");
        code_in = code[9:0];
        trim = trim_value[7:0];
        #1000 rst_n = 1'b1;

        if (mode == "lock") begin
            #2000 load = 1'b1;
            #2000 load = 1'b0;
            #2000 test = 1'b0;
            $display("release %.9e", $realtime * 1e-9);
            #(ms * 1e6);
            $finish;
        end else if (mode == "null") begin
            wait (model.rst_int === 1'b1);
            wait (model.rst_int === 1'b0);
            repeat (2) @(posedge model.qdrv);
            vod_start = model.vod;
            repeat (16) @(posedge model.qdrv);
            $display("charge %.9e", model.vod - vod_start);
            $finish;
        end else begin
            $fatal(1, "model_tb: no mode %s", mode);
        end
    end

    always @(posedge bit_strobe)
        if (mode == "lock") $display("strobe %.9e %0d", $realtime * 1e-9, code_out);

endmodule
