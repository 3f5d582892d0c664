// Reference model of the amplitude decoder, built from the table in runs/table.csv.
`timescale 1ns / 1ps

module amp_ctrl_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [5:0] req,
    output logic [5:0] a,
    output logic [3:0] t,
    output logic       armed    // en as the clock gate holds it
);

    logic [5:0] codes [64];
    logic [1:0] levels [64];

    // TABLE
    // The path comes from +table; every entry 0 to 63 must appear exactly once.
    initial begin
        string path;
        string line;
        int    file;
        int    entry, code, tail;
        int    rows;
        bit    found [64];

        if (!$value$plusargs("table=%s", path))
            $fatal(1, "amp_ctrl_model: no +table given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "amp_ctrl_model: cannot open %s", path);

        rows = 0;
        void'($fgets(line, file));
        if (line.substr(0, 15) != "entry,code,tail,")
            $fatal(1, "amp_ctrl_model: %s does not start with entry,code,tail", path);
        while ($fgets(line, file) > 0) begin
            if ($sscanf(line, "%d,%d,%d,", entry, code, tail) != 3)
                $fatal(1, "amp_ctrl_model: unreadable row in %s: %s", path, line);
            if (entry < 0 || entry > 63 || code < 0 || code > 63 || tail < 0 || tail > 3 || found[entry])
                $fatal(1, "amp_ctrl_model: bad or repeated row in %s: %s", path, line);
            found[entry]  = 1'b1;
            codes[entry]  = code[5:0];
            levels[entry] = tail[1:0];
            rows++;
        end
        $fclose(file);
        if (rows != 64)
            $fatal(1, "amp_ctrl_model: %s holds %0d entries, not 64", path, rows);
    end

    function automatic logic [3:0] thermometer(input logic [1:0] level);
        return level == 2'd3 ? 4'b1111 : level == 2'd2 ? 4'b0011 : level == 2'd1 ? 4'b0001 : 4'b0000;
    endfunction

    // CLOCK GATE
    // The gate follows en only while the clock is low, so en that rises in the high phase
    // waits for the clock to fall before the next edge can load.
    always @(clk or en)
        if (clk === 1'b0)
            armed = en;

    // OUTPUTS
    always @(posedge clk or negedge rst_n or negedge en) begin
        if (rst_n !== 1'b1 || en !== 1'b1) begin
            a = 6'd0;
            t = 4'd0;
        end else if (clk === 1'b1 && armed === 1'b1) begin
            a = codes[req];
            t = thermometer(levels[req]);
        end
    end

endmodule
