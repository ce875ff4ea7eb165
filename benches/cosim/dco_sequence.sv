`timescale 1ns / 1ps

// Code sweeps in one run: the code moves to the next word of the table at
// every CYCLES-th rising clock edge, step toggles with each move, and done
// rises once the last word has had its cycles.
module dco_sequence #(
    parameter int CYCLES = 3,
    parameter int LENGTH = 1
) (
    input  logic [0:0] clk,
    output logic [11:0] pins
);

    logic [9:0] words [LENGTH];
    int index = 0;
    int count = 0;
    logic done = 1'b0;

    initial $readmemh(`CODE_TABLE, words);

    assign pins = {done, index[0], words[index]};

    always @(posedge clk[0]) begin
        if (count == CYCLES - 1) begin
            count <= 0;
            if (index < LENGTH - 1)
                index <= index + 1;
            else
                done <= 1'b1;
        end else begin
            count <= count + 1;
        end
    end

endmodule
