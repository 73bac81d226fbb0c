// Phase word decoder

module decoder #(
    parameter TABLE_FILE = "rtl/code_table.mem"
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [5:0] phase,
    output logic [5:0] i_straight_n,
    output logic [5:0] i_cross_n,
    output logic [5:0] q_straight_n,
    output logic [5:0] q_cross_n
);

    logic [23:0] code_table [0:63];

    // Read the code table
    // The path is taken from the working directory, so a tool that runs elsewhere must pass TABLE_FILE.
    initial $readmemh(TABLE_FILE, code_table);

    // Register the enables, the inverse of the word
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            {i_straight_n, i_cross_n, q_straight_n, q_cross_n} <= ~code_table[0];
        else if (load)
            {i_straight_n, i_cross_n, q_straight_n, q_cross_n} <= ~code_table[phase];

endmodule
