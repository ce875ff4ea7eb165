`timescale 1ns / 1ps

module rcref_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       test,
    input  logic       load,
    input  logic       force_alt,
    input  logic [9:0] code_in,
    input  logic [7:0] trim,
    input  logic       dec,
    output logic       ana_en,
    output logic       drv_d,
    output logic       chin_d,
    output logic       chout_d,
    output logic       smp,
    output logic       rst_int,
    output logic [3:0] coarse,
    output logic [5:0] fine,
    output logic       bit_out,
    output logic       bit_strobe,
    output logic [9:0] code_out
);

    localparam logic [2:0] WAKE_PERIODS = 3'd4;
    localparam logic [11:0] GEAR_UPDATES = 12'd2048;
    // fine window and the designed coarse-to-fine ratio
    localparam logic signed [7:0] FINE_HIGH = 8'sd52;
    localparam logic signed [7:0] FINE_LOW = 8'sd12;
    localparam logic signed [7:0] FINE_SHIFT = 8'sd36;
    localparam logic signed [7:0] FINE_TOP = 8'sd63;

    // synchronisers
    logic [1:0] rst_sync;
    logic       rst_s_n;
    logic [1:0] en_sync, test_sync, load_sync, alt_sync;
    logic       en_s, test_s, load_s, alt_s, load_seen, test_seen;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    assign rst_s_n = rst_sync[1];

    always_ff @(posedge clk or negedge rst_s_n)
        if (!rst_s_n) begin
            en_sync   <= 2'b00;
            test_sync <= 2'b00;
            load_sync <= 2'b00;
            alt_sync  <= 2'b00;
            load_seen <= 1'b0;
            test_seen <= 1'b0;
        end else begin
            en_sync   <= {en_sync[0], en};
            test_sync <= {test_sync[0], test};
            load_sync <= {load_sync[0], load};
            alt_sync  <= {alt_sync[0], force_alt};
            load_seen <= load_s;
            test_seen <= test_s;
        end
    assign en_s   = en_sync[1];
    assign test_s = test_sync[1];
    assign load_s = load_sync[1];
    assign alt_s  = alt_sync[1];

    // run and wake
    // run holds the analog blocks on until the counter reaches n = 16 with
    // en low. wake is set on that same edge and by reset, never from raw en,
    // so a falling en can not reach a code register's enable mid-update.
    logic [4:0] n;
    logic       run, wake;
    logic [2:0] wake_count;
    logic       starting;

    assign starting = en_s && !run;
    assign ana_en = en | run;

    always_ff @(posedge clk or negedge rst_s_n)
        if (!rst_s_n) begin
            run <= 1'b0;
            wake <= 1'b1;
        end else if (starting) begin
            run <= 1'b1;
        end else if (run && !en_s && n == 5'd15) begin
            run <= 1'b0;
            wake <= 1'b1;
        end else if (wake && run && wake_count == WAKE_PERIODS) begin
            wake <= 1'b0;
        end

    // drive period counter, restarted on wake
    logic period_end;
    assign period_end = (n == 5'd31);

    always_ff @(posedge clk or negedge rst_s_n)
        if (!rst_s_n) n <= 5'd0;
        else if (starting) n <= 5'd0;
        else n <= n + 5'd1;

    always_ff @(posedge clk or negedge rst_s_n)
        if (!rst_s_n) wake_count <= 3'd0;
        else if (starting) wake_count <= 3'd0;
        else if (run && wake && period_end && wake_count != WAKE_PERIODS)
            wake_count <= wake_count + 3'd1;

    // decision, reference select and chop
    logic bit_q, ref_sel, chop, chop_phase;
    logic active;
    assign active = run && !starting;

    always_ff @(posedge clk or negedge rst_s_n)
        if (!rst_s_n) begin
            bit_q <= 1'b0;
            bit_strobe <= 1'b0;
        end else begin
            bit_strobe <= 1'b0;
            if (active && n == 5'd1) begin
                bit_q <= dec;
                bit_strobe <= 1'b1;
            end
        end
    assign bit_out = bit_q;

    // chosen before the retimed PHI0 opens at n = 7
    always_ff @(posedge clk or negedge rst_s_n)
        if (!rst_s_n) ref_sel <= 1'b0;
        else if (starting) ref_sel <= 1'b0;
        else if (active && n == 5'd3) ref_sel <= (test_s && alt_s) ? !ref_sel : bit_q;

    // chop toggles every second period, two counts early like the drive, so
    // the choppers move with the drive's rising edge at the period boundary,
    // where the model and the computed null put them
    always_ff @(posedge clk or negedge rst_s_n)
        if (!rst_s_n) begin
            chop <= 1'b0;
            chop_phase <= 1'b0;
        end else if (starting) begin
            chop <= 1'b0;
            chop_phase <= 1'b0;
        end else if (active && n == 5'd29) begin
            chop_phase <= !chop_phase;
            if (chop_phase) chop <= !chop;
        end

    // integrator reset: the first period after wake, test entry or a load
    // A request seen at n = 31 goes straight to rst_int, because the period
    // end clears reset_next on that same edge.
    logic reset_next, reset_request;
    assign reset_request = (test_s && !test_seen) || (load_s && !load_seen);

    always_ff @(posedge clk or negedge rst_s_n)
        if (!rst_s_n) begin
            reset_next <= 1'b0;
            rst_int <= 1'b1;
        end else if (starting) begin
            reset_next <= 1'b0;
            rst_int <= 1'b1;
        end else if (active && period_end) begin
            rst_int <= reset_next || reset_request;
            reset_next <= 1'b0;
        end else if (reset_request) begin
            reset_next <= 1'b1;
        end

    // Drive and chopper outputs lead by two counts: one for this register
    // and one for the retiming flops beside the driver.
    logic [4:0] n_next, n_lead;
    logic       phi;
    assign n_next = n + 5'd1;
    assign n_lead = n + 5'd2;
    assign phi = ref_sel ? (n_lead >= 5'd9 && n_lead <= 5'd24)
                         : (n_lead >= 5'd7 && n_lead <= 5'd22);

    always_ff @(posedge clk or negedge rst_s_n)
        if (!rst_s_n) begin
            drv_d <= 1'b0;
            chin_d <= 1'b0;
            chout_d <= 1'b0;
            smp <= 1'b0;
        end else if (!active || (!en_s && n == 5'd15)) begin
            drv_d <= 1'b0;
            chin_d <= 1'b0;
            chout_d <= 1'b0;
            smp <= 1'b0;
        end else begin
            drv_d <= (n_lead <= 5'd15);
            chin_d <= phi ^ chop;
            chout_d <= chop;
            smp <= (n_next == 5'd31);
        end

    // trim
    // Loaded at n = 16, far from the update at n = 2, and only while active,
    // because the edge after run clears may be a short one.
    logic [7:0] trim_meta, trim_s, trim_last, trim_q;
    logic       trim_take;

    assign trim_take = active && n == 5'd16 && trim_s == trim_last;

    always_ff @(posedge clk or negedge rst_s_n)
        if (!rst_s_n) begin
            trim_meta <= 8'd0;
            trim_s <= 8'd0;
            trim_last <= 8'd0;
            trim_q <= 8'd0;
        end else begin
            trim_meta <= trim;
            trim_s <= trim_meta;
            trim_last <= trim_s;
            if (trim_take) trim_q <= trim_s;
        end

    // loop integrator on separate coarse and fine fields
    // step K (mu_t - bit) in 1/2048 of a fine code, mu_t = (128 + trim)/256
    logic [3:0] coarse_q;
    logic [5:0] fine_q;
    logic [10:0] fraction;
    logic       update;
    logic signed [9:0] step;
    logic [11:0] gear_count;
    logic       high_gear;
    logic signed [18:0] sum;
    logic signed [7:0] whole;

    assign update = active && en_s && !wake && !test_s && n == 5'd2;
    assign step = 10'sd128 + $signed({{2{trim_q[7]}}, trim_q}) - (bit_q ? 10'sd256 : 10'sd0);
    assign sum = $signed({2'b00, fine_q, fraction})
               + (high_gear ? $signed({{5{step[9]}}, step, 4'b0000}) : $signed({{9{step[9]}}, step}));
    assign whole = sum[18:11];

    // Two-step gear: 16 K for the first updates after reset, test mode or a
    // new trim, then K. Parking ends the high gear, so that a wake resumes
    // at K and holds the kept code.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) gear_count <= GEAR_UPDATES;
        else if ((run && test_s) || (trim_take && trim_s != trim_q)) gear_count <= GEAR_UPDATES;
        else if (run && !en_s && n == 5'd15) gear_count <= 12'd0;
        else if (update && high_gear) gear_count <= gear_count - 12'd1;
    assign high_gear = gear_count != 12'd0;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            coarse_q <= 4'd8;
            fine_q <= 6'd32;
            fraction <= 11'd0;
        end else if (test_s && load_s && !load_seen) begin
            coarse_q <= code_in[9:6];
            fine_q <= code_in[5:0];
            fraction <= 11'd0;
        end else if (update) begin
            fraction <= sum[10:0];
            if (whole >= FINE_HIGH && coarse_q != 4'd15) begin
                coarse_q <= coarse_q + 4'd1;
                fine_q <= 6'(whole - FINE_SHIFT);
            end else if (whole < FINE_LOW && coarse_q != 4'd0) begin
                coarse_q <= coarse_q - 4'd1;
                fine_q <= 6'(whole + FINE_SHIFT);
            end else if (whole > FINE_TOP) begin
                fine_q <= 6'd63;
                fraction <= 11'h7FF;
            end else if (whole < 8'sd0) begin
                fine_q <= 6'd0;
                fraction <= 11'd0;
            end else begin
                fine_q <= 6'(whole);
            end
        end

    assign coarse = coarse_q;
    assign fine = fine_q;
    assign code_out = {coarse_q, fine_q};

endmodule
