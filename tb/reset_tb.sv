// Decoder reset test

`timescale 1ns / 1ps

module reset_tb;

    parameter string TABLE_FILE = "rtl/code_table.mem";
    parameter string RUN = "rtl";

    localparam real PERIOD_NS = 10.0;
    localparam int CASES = 4;

    // Case 0 has its clock stopped low, case 1 stopped high, case 2 rising at time zero, case 3 rising later
    logic [CASES-1:0] clk;
    logic             rst_n;
    logic [CASES-1:0] load;
    logic [5:0]       phase [CASES];
    logic [23:0]      enables [CASES];
    logic [24*CASES-1:0] unknown = '0;

    logic [23:0] table_words [0:63];
    logic [23:0] word0;
    int          failures = 0;
    int          unknown_bits = 0;

    for (genvar c = 0; c < CASES; c++) begin : dut
`ifdef NETLIST
        decoder decoder (
`else
        decoder #(.TABLE_FILE(TABLE_FILE)) decoder (
`endif
            .clk(clk[c]), .rst_n(rst_n), .load(load[c]), .phase(phase[c]),
            .i_straight_n(enables[c][23:18]), .i_cross_n(enables[c][17:12]),
            .q_straight_n(enables[c][11:6]), .q_cross_n(enables[c][5:0]));
    end

    // Clocks of the running cases, a quarter period apart in phase
    initial begin
        clk[2] = 1'b1;
        forever #(PERIOD_NS / 2) clk[2] = ~clk[2];
    end

    initial begin
        clk[3] = 1'b0;
        #(PERIOD_NS / 4);
        forever #(PERIOD_NS / 2) clk[3] = ~clk[3];
    end

    `include "table_enables.svh"

    // Note unknown bits and any known bit that differs from word 0
    // Each case is copied out first, because Icarus gives $isunknown of a bit of an unpacked array
    // element as 1 whatever its value.
    task automatic sample(input string when);
        logic [23:0] seen;
        for (int c = 0; c < CASES; c++) begin
            seen = enables[c];
            for (int b = 0; b < 24; b++)
                if (seen[b] !== 1'b0 && seen[b] !== 1'b1) unknown[24 * c + b] = 1'b1;
            if (seen !== word0) begin
                failures++;
                $display("FAIL %s reset case %0d %s: enables %b, word 0 gives %b", RUN, c, when, seen, word0);
            end
        end
    endtask

    initial begin
        // Read the table
        for (int k = 0; k < 64; k++) table_words[k] = 'x;
        $readmemh(TABLE_FILE, table_words);
        for (int k = 0; k < 64; k++)
            if ($isunknown(table_words[k]))
                $fatal(1, "code table %s has no word %0d", TABLE_FILE, k);
        word0 = table_enables(table_words[0]);

        // Assert reset at time zero with every other input unknown
        rst_n = 1'b0;
        clk[0] = 1'b0;
        clk[1] = 1'b1;
        for (int c = 0; c < CASES; c++) begin
            load[c] = 1'bx;
            phase[c] = 'x;
        end

        // Sample in reset, after several clocks of the running cases
        #(PERIOD_NS * 3.1);
        sample("in reset");

        // Release reset with load low and phase still unknown
        for (int c = 0; c < CASES; c++) load[c] = 1'b0;
        #(PERIOD_NS);
        rst_n = 1'b1;
        #(PERIOD_NS * 3);
        sample("after release");

        unknown_bits = $countones(unknown);
        $display("result %s-reset failures %0d unknown_bits %0d", RUN, failures, unknown_bits);
        $finish;
    end

endmodule
