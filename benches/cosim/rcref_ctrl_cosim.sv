`timescale 1ns / 1ps

// one input and one output vector for d_cosim, most significant bit first
module rcref_ctrl_cosim (
    input  logic [16:0] pins_in,
    output logic [27:0] pins_out
);

    logic ana_en, drv_d, chin_d, chout_d, smp, rst_int, bit_out, bit_strobe;
    logic [3:0] coarse;
    logic [5:0] fine;
    logic [9:0] code_out;

    rcref_ctrl ctrl (
        .clk(pins_in[16]),
        .rst_n(pins_in[15]),
        .en(pins_in[14]),
        .test(pins_in[13]),
        .load(pins_in[12]),
        .force_alt(pins_in[11]),
        .code_in(pins_in[10:1]),
        .trim(8'd0),
        .dec(pins_in[0]),
        .ana_en, .drv_d, .chin_d, .chout_d, .smp, .rst_int,
        .coarse, .fine, .bit_out, .bit_strobe, .code_out
    );

    assign pins_out = {ana_en, drv_d, chin_d, chout_d, smp, rst_int,
                       coarse, fine, bit_out, bit_strobe, code_out};

endmodule
