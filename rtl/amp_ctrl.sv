// Amplitude decoder: a registered lookup from the 6-bit request to the PA word.
`timescale 1ns / 1ps

module amp_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [5:0] req,
    output logic [5:0] a,    // switch-array segments, A5..A0
    output logic [3:0] t     // tail units, thermometer
);

    logic       gclk;
    logic       clear_n;
    logic [7:0] word;
    logic [3:0] tail;
    logic [1:0] level;

    // CLOCK GATE
    // The kit's gate latches en while clk is low, so gclk never glitches.
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (clk),
        .GATE(en),
        .GCLK(gclk)
    );

    // TABLE
    always_comb begin
        case (req)
`include "amp_table.svh"
            default: word = 8'h00;
        endcase
    end

    // A7..A6 TO TAIL UNITS
    assign level = word[7:6];

    always_comb begin
        case (level)
            2'd0:    tail = 4'b0000;
            2'd1:    tail = 4'b0001;
            2'd2:    tail = 4'b0011;
            default: tail = 4'b1111;
        endcase
    end

    // OUTPUT REGISTERS
    // en clears the outputs without a clock, so the switches open as soon as en falls.
    assign clear_n = rst_n & en;

    always_ff @(posedge gclk or negedge clear_n) begin
        if (!clear_n) begin
            a <= 6'd0;
            t <= 4'd0;
        end else begin
            a <= word[5:0];
            t <= tail;
        end
    end

endmodule
