`timescale 1ns / 1ps

// rcref_ctrl in test mode with the references forced to alternate. Every
// cycle prints the drv_d, chin_d and chout_d that the next rising edge
// hands the driver's retiming flip-flops, for the null bench's stimulus.
module null_stimulus_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic test = 1'b1, load = 1'b0, force_alt = 1'b1;
    logic [9:0] code_in = 10'd512;
    logic [7:0] trim = 8'd0;
    logic dec = 1'b0;
    logic ana_en, drv_d, chin_d, chout_d, smp, rst_int, bit_out, bit_strobe;
    logic [3:0] coarse;
    logic [5:0] fine;
    logic [9:0] code_out;

    int periods;

    rcref_ctrl dut (.*);

    always #5 clk = !clk;

    initial begin
        if (!$value$plusargs("periods=%d", periods)) periods = 48;
        #22 rst_n = 1'b1;
        #20 en = 1'b1;

        // past the wake periods and the integrator reset of test entry
        repeat (8 * 32) @(posedge clk);
        repeat (periods * 32) begin
            @(negedge clk);
            $display("%b %b %b", drv_d, chin_d, chout_d);
        end
        $display("done");
        $finish;
    end

endmodule
