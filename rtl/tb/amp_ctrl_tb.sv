// Self-checking testbench of the amplitude decoder against its reference model.
`timescale 1ns / 1ps

module amp_ctrl_tb;

    localparam real PERIOD = 10.0;  // 100 MHz, rising edges at 5 ns + k * PERIOD

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en;
    logic [5:0] req;
    logic [5:0] a, model_a;
    logic [3:0] t, model_t;
    logic       armed;
    logic [5:0] req_at_edge;

    int  failures = 0;
    int  checks = 0;
    int  reported = 0;
    int  gated_edges = 0;
    int  armed_edges = 0;
    int  seed = 20240611;
    bit  loaded [64];
    real off_since = 0.0;

    amp_ctrl dut (
        .clk  (clk),
        .rst_n(rst_n),
        .en   (en),
        .req  (req),
        .a    (a),
        .t    (t)
    );

    amp_ctrl_model model (
        .clk  (clk),
        .rst_n(rst_n),
        .en   (en),
        .req  (req),
        .a    (model_a),
        .t    (model_t),
        .armed(armed)
    );

    always #(PERIOD / 2) clk = ~clk;

    // CHECKS
    task automatic fail(input string what);
        failures++;
        if (reported < 20) begin
            $display("amp_ctrl_tb: %s at %0.1f ns (req %0d, rst_n %b, en %b): a %b t %b, model a %b t %b",
                     what, $realtime, req, rst_n, en, a, t, model_a, model_t);
            reported++;
        end
    endtask

    task automatic compare(input string when);
        checks++;
        if (a !== model_a || t !== model_t)
            fail({"mismatch after ", when});
    endtask

    // Each check sits 1 ns after a rising clock edge or 0.5 ns after a change of rst_n or en.
    // The stimulus stays at least 1 ns clear of both clock edges, so no check races an edge.
    always @(posedge clk) req_at_edge <= req;

    always @(posedge clk) begin
        #1;
        compare("clock edge");
        if (rst_n === 1'b1 && en === 1'b1 && armed === 1'b1 && a === model_a && t === model_t)
            loaded[req_at_edge] = 1'b1;
    end

    always @(negedge rst_n or negedge en) begin
        #0.5;
        compare("clear");
    end

    always @(posedge rst_n or posedge en) begin
        #0.5;
        compare("release");
    end

    // POWER-DOWN ACTIVITY
    // The PA's power-down current relies on a stopped decoder clock, so any rising edge of the
    // gated clock, or any output move after the clear, while en is low is a failure.
    always @(posedge dut.gclk) begin
        gated_edges++;
        if (en !== 1'b1)
            fail("gated clock edge with en low");
    end

    always @(posedge clk)
        if (armed === 1'b1)
            armed_edges++;

    always @(a or t)
        if (en === 1'b0 && $realtime > off_since)
            fail("register load with en low");

    // STIMULUS
    // en moves only here, so the time of its fall is known before the outputs clear.
    task automatic enable(input logic level);
        if (!level)
            off_since = $realtime;
        en = level;
    endtask

    task automatic at_offset(input real offset);  // offset after the next rising edge
        @(posedge clk);
        #(offset);
    endtask

    task automatic request(input int code);
        at_offset(2.0);
        req = code[5:0];
    endtask

    task automatic random_requests(input int count);
        repeat (count) request($unsigned($random(seed)) % 64);
    endtask

    function automatic real safe_offset();  // clear of both edges and of the clock check
        real offsets [7] = '{2.0, 3.0, 4.0, 6.0, 7.0, 8.0, 9.0};
        return offsets[$unsigned($random(seed)) % 7];
    endfunction

    initial begin
        // inputs unknown at power-up until reset is asserted
        #1.0;
        rst_n = 1'b0;
        enable(1'b0);
        req = 6'd0;

        // reset with the clock running, released in the low phase, then en
        repeat (3) @(posedge clk);
        at_offset(7.0);
        rst_n = 1'b1;
        request(17);
        at_offset(7.0);
        enable(1'b1);

        // every request up and down, one a clock
        for (int code = 0; code < 64; code++)
            request(code);
        for (int code = 63; code >= 0; code--)
            request(code);
        for (int code = 0; code < 63; code++) begin
            request(code);
            request(code + 1);
        end
        random_requests(256);

        // en low and high at both clock phases, requests moving meanwhile
        at_offset(3.0);
        enable(1'b0);
        random_requests(4);
        at_offset(7.0);
        enable(1'b1);
        random_requests(3);
        at_offset(7.0);
        enable(1'b0);
        random_requests(4);
        at_offset(3.0);
        enable(1'b1);
        random_requests(3);

        // en pulses shorter than a phase
        at_offset(2.0);
        enable(1'b0);
        #2.0 enable(1'b1);
        random_requests(2);
        at_offset(6.0);
        enable(1'b0);
        #2.0 enable(1'b1);
        random_requests(2);
        at_offset(2.0);
        enable(1'b0);
        random_requests(1);
        at_offset(3.0);
        enable(1'b1);
        #1.0 enable(1'b0);
        random_requests(2);
        at_offset(7.0);
        enable(1'b1);
        random_requests(2);

        // rst_n pulses with en high, at both phases
        at_offset(3.0);
        rst_n = 1'b0;
        random_requests(3);
        at_offset(8.0);
        rst_n = 1'b1;
        random_requests(3);
        at_offset(8.0);
        rst_n = 1'b0;
        random_requests(2);
        at_offset(4.0);
        rst_n = 1'b1;
        random_requests(3);
        at_offset(2.0);
        rst_n = 1'b0;
        #1.5 rst_n = 1'b1;
        random_requests(2);

        // rst_n pulses with en low, and release together with en
        at_offset(6.0);
        enable(1'b0);
        at_offset(3.0);
        rst_n = 1'b0;
        random_requests(2);
        at_offset(8.0);
        rst_n = 1'b1;
        random_requests(3);
        at_offset(4.0);
        rst_n = 1'b0;
        random_requests(2);
        at_offset(7.0);
        rst_n = 1'b1;
        enable(1'b1);
        random_requests(3);
        at_offset(2.0);
        rst_n = 1'b0;
        enable(1'b0);
        random_requests(2);
        at_offset(3.0);
        rst_n = 1'b1;
        enable(1'b1);
        random_requests(3);

        // registers clocked with en low
        // en low also holds the clear, which hides a register that still sees the clock, so the
        // clear is forced off for a few clocks and the outputs must still not move.
        at_offset(7.0);
        enable(1'b0);
        at_offset(3.0);
        force dut.clear_n = 1'b1;
        random_requests(6);
        at_offset(3.0);
        release dut.clear_n;
        random_requests(2);
        at_offset(8.0);
        enable(1'b1);
        random_requests(3);

        // en and rst_n at random phases, requests every clock
        repeat (200) begin
            at_offset(safe_offset());
            case ($unsigned($random(seed)) % 4)
                0: enable(~en);
                1: rst_n = ~rst_n;
                default: rst_n = 1'b1;
            endcase
            random_requests(1 + $unsigned($random(seed)) % 4);
        end
        at_offset(7.0);
        rst_n = 1'b1;
        enable(1'b1);
        random_requests(8);
        at_offset(3.0);

        // COVERAGE
        // An entry that never loaded with en high was never compared, so it counts as a failure.
        for (int entry = 0; entry < 64; entry++)
            if (!loaded[entry]) begin
                $display("amp_ctrl_tb: entry %0d was never loaded", entry);
                failures++;
            end

        if (gated_edges != armed_edges) begin
            $display("amp_ctrl_tb: %0d gated clock edges where the model has %0d", gated_edges, armed_edges);
            failures++;
        end

        $display("amp_ctrl_tb: %0d checks, %0d gated clock edges", checks, gated_edges);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
