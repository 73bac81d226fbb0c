// Decoder self-checking testbench

`timescale 1ns / 1ps

module decoder_tb;

    parameter string TABLE_FILE = "rtl/code_table.mem";
    parameter string RUN = "rtl";

    localparam real STEP_DEG = 5.625;
    localparam real AXIS_MARGIN_DEG = 3.0;
    localparam real DIAGONAL_MARGIN_DEG = 3.0;
    localparam real PI = 3.14159265358979323846;
    localparam real PERIOD_NS = 10.0;
    localparam int WORDS = 64;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       load;
    logic [5:0] phase;
    logic [5:0] i_straight_n, i_cross_n, q_straight_n, q_cross_n;

    logic [23:0] table_words [0:WORDS-1];
    int          i_net [0:WORDS-1];
    int          q_net [0:WORDS-1];
    bit          decoded [0:WORDS-1];
    int          failures = 0;
    int          words_checked = 0;

`ifdef NETLIST
    decoder dut (.*);
`else
    decoder #(.TABLE_FILE(TABLE_FILE)) dut (.*);
`endif

    always #(PERIOD_NS / 2) clk = ~clk;

    // Angles in code space
    function automatic real phase_deg(input int word);
        real angle;
        // Word 0 is the full-scale I state, so word k lies k steps round the code space
        angle = STEP_DEG * word;
        while (angle >= 360.0) angle -= 360.0;
        return angle;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real cosine(input int word);
        return $cos(phase_deg(word) * PI / 180.0);
    endfunction

    function automatic real sine(input int word);
        return $sin(phase_deg(word) * PI / 180.0);
    endfunction

    // Distance from the nearest multiple of a step, in degrees
    function automatic real off_grid(input real angle, input real step, input real start);
        real rest;
        rest = angle - start;
        while (rest < 0.0) rest += step;
        while (rest >= step) rest -= step;
        return rest < step - rest ? rest : step - rest;
    endfunction

    // Quadrants that hold a word, one bit each; a word on an axis is in both of its quadrants
    function automatic logic [3:0] quadrants(input int word);
        real angle;
        int  q;
        logic [3:0] held;
        angle = phase_deg(word);
        q = int'($floor(angle / 90.0));
        held = 4'b0001 << q;
        if (angle - 90.0 * q < 1e-6) held |= 4'b0001 << ((q + 3) % 4);
        if (90.0 * (q + 1) - angle < 1e-6) held |= 4'b0001 << ((q + 1) % 4);
        return held;
    endfunction

    // Enables that the table gives for a word
    `include "table_enables.svh"

    task automatic fail(input int word, input string check, input string values);
        failures++;
        $display("FAIL %s word %0d %s: %s", RUN, word, check, values);
    endtask

    function automatic logic [23:0] outputs();
        return {i_straight_n, i_cross_n, q_straight_n, q_cross_n};
    endfunction

    // Net code of one path, straight magnitude less crossed
    function automatic int net_code(input logic [5:0] straight_n, input logic [5:0] cross_n);
        return int'(~straight_n) - int'(~cross_n);
    endfunction

    // Sign of one net code against its trig value
    // A zero net code passes within one step of the axis where the component vanishes, and any code
    // passes on that axis.
    task automatic check_sign(input int word, input string path, input int net, input real trig,
                              input real from_axis);
        if (from_axis <= AXIS_MARGIN_DEG) return;
        if (net == 0 && from_axis <= STEP_DEG + AXIS_MARGIN_DEG) return;
        if (net == 0 || (net > 0) != (trig > 0.0))
            fail(word, {"sign_", path}, $sformatf("%s net %0d at %.3f deg, %s %.4f", path == "i" ? "I" : "Q",
                                                  net, phase_deg(word), path == "i" ? "cos" : "sin", trig));
    endtask

    // Signs of both net codes
    task automatic check_signs(input int word);
        real angle;
        angle = phase_deg(word);
        check_sign(word, "i", i_net[word], cosine(word), off_grid(angle, 180.0, 90.0));
        check_sign(word, "q", q_net[word], sine(word), off_grid(angle, 180.0, 0.0));
    endtask

    // The larger component follows the larger of |cos| and |sin|, away from the diagonals
    task automatic check_order(input int word);
        real angle;
        int  i_size, q_size;
        angle = phase_deg(word);
        i_size = i_net[word] < 0 ? -i_net[word] : i_net[word];
        q_size = q_net[word] < 0 ? -q_net[word] : q_net[word];
        if (off_grid(angle, 90.0, 45.0) <= DIAGONAL_MARGIN_DEG) return;
        if (magnitude(cosine(word)) > magnitude(sine(word)) && !(i_size > q_size))
            fail(word, "order", $sformatf("|I| %0d not above |Q| %0d at %.3f deg", i_size, q_size, angle));
        if (magnitude(sine(word)) > magnitude(cosine(word)) && !(q_size > i_size))
            fail(word, "order", $sformatf("|Q| %0d not above |I| %0d at %.3f deg", q_size, i_size, angle));
    endtask

    // Neighbours in one closed quadrant move with |cos| and |sin|, equal net codes allowed
    // A quadrant holds two octants, so this also holds the net codes monotonic within each octant.
    task automatic check_step(input int word, input string path, input int net_from, input int net_to,
                              input real trig_before, input real trig_after, input int last);
        int  size_before, size_after;
        real rise;
        size_before = net_from < 0 ? -net_from : net_from;
        size_after = net_to < 0 ? -net_to : net_to;
        rise = magnitude(trig_after) - magnitude(trig_before);
        if ((rise > 0.0 && size_after < size_before) || (rise < 0.0 && size_after > size_before))
            fail(word, {"monotonic_", path},
                 $sformatf("|%s| %0d -> %0d from word %0d while |%s| %.4f -> %.4f", path == "i" ? "I" : "Q",
                           size_before, size_after, last, path == "i" ? "cos" : "sin",
                           magnitude(trig_before), magnitude(trig_after)));
    endtask

    task automatic check_pair(input int last, input int word);
        if (!decoded[last] || !decoded[word]) return;
        if ((quadrants(last) & quadrants(word)) == 0) return;
        check_step(word, "i", i_net[last], i_net[word], cosine(last), cosine(word), last);
        check_step(word, "q", q_net[last], q_net[word], sine(last), sine(word), last);
    endtask

    // Load one word through clk and load, then check it
    task automatic load_word(input int word);
        logic [23:0] expected, seen;
        @(negedge clk);
        phase = word[5:0];
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        phase = ~word[5:0];
        seen = outputs();
        expected = table_enables(table_words[word]);
        decoded[word] = 1'b0;
        if ($isunknown(seen)) begin
            fail(word, "known", $sformatf("enables %b", seen));
            return;
        end
        if (seen !== expected)
            fail(word, "table", $sformatf("enables %h, table %h", seen, expected));
        i_net[word] = net_code(i_straight_n, i_cross_n);
        q_net[word] = net_code(q_straight_n, q_cross_n);
        decoded[word] = 1'b1;
        check_signs(word);
        check_order(word);

        // Clock once with load low and another word on phase
        @(negedge clk);
        if (outputs() !== seen)
            fail(word, "hold", $sformatf("enables %h after a clock with load low, %h before", outputs(), seen));
        words_checked++;
    endtask

    initial begin
        // Read and check the table
        for (int k = 0; k < WORDS; k++) table_words[k] = 'x;
        $readmemh(TABLE_FILE, table_words);
        for (int k = 0; k < WORDS; k++)
            if ($isunknown(table_words[k]))
                $fatal(1, "code table %s has no word %0d", TABLE_FILE, k);

        // Reset, then word 0 must stand
        rst_n = 1'b0;
        load = 1'b0;
        phase = '0;
        #(PERIOD_NS * 2.25);
        if (outputs() !== table_enables(table_words[0]))
            fail(0, "reset", $sformatf("enables %b in reset, word 0 gives %h", outputs(), table_enables(table_words[0])));
        rst_n = 1'b1;

        // Every word in order, then the wrap from 63 back to 0
        for (int k = 0; k < WORDS; k++) begin
            load_word(k);
            if (k > 0) check_pair(k - 1, k);
        end
        check_pair(WORDS - 1, 0);

        $display("result %s failures %0d words_checked %0d", RUN, failures, words_checked);
        $finish;
    end

endmodule
