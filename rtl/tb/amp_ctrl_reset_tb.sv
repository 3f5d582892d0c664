// Reset test of the amplitude decoder: no output bit may stay unknown once reset is asserted.
`timescale 1ns / 1ps

// One decoder from power-up, with its registers and request unknown, through one reset sequence.
module amp_ctrl_reset_case #(
    parameter real START      = 12.0,  // rst_n falls, ns
    parameter real RELEASE    = 43.0,  // rst_n rises, ns
    parameter bit  EN_DURING  = 1'b1,  // en while rst_n is low
    parameter real EN_RISE    = 0.0,   // en rises at this time after RELEASE when not yet high, ns
    parameter bit  RST_N_FIRST = 1'b0  // rst_n starts high rather than unknown
) (
    input logic clk
);

    logic       rst_n;
    logic       en;
    logic [5:0] req;
    logic [5:0] a;
    logic [3:0] t;

    int unknowns = 0;
    int checks = 0;
    bit asserted = 1'b0;

    amp_ctrl dut (
        .clk  (clk),
        .rst_n(rst_n),
        .en   (en),
        .req  (req),
        .a    (a),
        .t    (t)
    );

    task automatic count(input string when);
        int bits;
        bits = 0;
        for (int i = 0; i < 6; i++)
            if (a[i] !== 1'b0 && a[i] !== 1'b1)
                bits++;
        for (int i = 0; i < 4; i++)
            if (t[i] !== 1'b0 && t[i] !== 1'b1)
                bits++;
        checks++;
        if (bits > 0)
            $display("amp_ctrl_reset_tb: %m: %0d unknown bits %s at %0.1f ns (a %b t %b)",
                     bits, when, $realtime, a, t);
        unknowns += bits;
    endtask

    // CHECKS
    // From 0.5 ns after rst_n falls, at every clock and after every change of rst_n or en.
    always @(posedge clk) begin
        #1;
        if (asserted)
            count("after a clock edge");
    end

    always @(rst_n or en) begin
        #0.5;
        if (asserted)
            count("after rst_n or en");
    end

    // STIMULUS
    initial begin
        if (RST_N_FIRST)
            rst_n = 1'b1;
        #1.0;
        en = EN_DURING;
        #(START - 1.0);
        rst_n = 1'b0;
        asserted = 1'b1;
        #(RELEASE - START);
        rst_n = 1'b1;
        req = 6'd63;
        if (!en) begin
            #(EN_RISE);
            en = 1'b1;
        end
        repeat (4) @(posedge clk) #2 req = req - 6'd21;
    end

endmodule

module amp_ctrl_reset_tb;

    localparam real PERIOD = 10.0;  // rising edges at 5 ns + k * PERIOD

    logic clk = 1'b0;
    int   unknowns;
    int   checks;

    always #(PERIOD / 2) clk = ~clk;

    // CASES
    // rst_n falls and rises in both clock phases, with en high, low, or rising together
    // with the release or in either phase after it.
    amp_ctrl_reset_case #(.START(12.0), .RELEASE(43.0), .EN_DURING(1'b1)) en_high_low_phase (.clk(clk));
    amp_ctrl_reset_case #(.START(7.0), .RELEASE(37.0), .EN_DURING(1'b1)) en_high_high_phase (.clk(clk));
    amp_ctrl_reset_case #(.START(12.0), .RELEASE(43.0), .EN_DURING(1'b0), .EN_RISE(24.0)) en_rises_high_phase (.clk(clk));
    amp_ctrl_reset_case #(.START(7.0), .RELEASE(38.0), .EN_DURING(1'b0), .EN_RISE(14.0)) en_rises_low_phase (.clk(clk));
    amp_ctrl_reset_case #(.START(12.0), .RELEASE(43.0), .EN_DURING(1'b0), .EN_RISE(0.0)) en_rises_with_release (.clk(clk));
    amp_ctrl_reset_case #(.START(23.0), .RELEASE(52.0), .EN_DURING(1'b1), .RST_N_FIRST(1'b1)) running_before_reset (.clk(clk));
    amp_ctrl_reset_case #(.START(23.0), .RELEASE(52.0), .EN_DURING(1'b0), .EN_RISE(13.0), .RST_N_FIRST(1'b1)) stopped_before_reset (.clk(clk));

    initial begin
        #150.0;
        unknowns = en_high_low_phase.unknowns + en_high_high_phase.unknowns + en_rises_high_phase.unknowns
                 + en_rises_low_phase.unknowns + en_rises_with_release.unknowns + running_before_reset.unknowns
                 + stopped_before_reset.unknowns;
        checks = en_high_low_phase.checks + en_high_high_phase.checks + en_rises_high_phase.checks
               + en_rises_low_phase.checks + en_rises_with_release.checks + running_before_reset.checks
               + stopped_before_reset.checks;
        $display("amp_ctrl_reset_tb: %0d checks", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
