// vm behavioural model

`include "disciplines.vams"
`include "constants.vams"

// Switch state of an active-low enable, 1 below vdd/2 and 0 above
`define ON(enable) (1.0 / (1.0 + exp((V(enable, vss) - 0.5 * V(vdd, vss)) / enable_width)))

// One switch from a to b: its branch and the node capacitance that it adds when on
`define SWITCH(a, b, on, gon, goff, con, coff, cin, cout) \
    I(a, b) <+ (goff + (gon - goff) * (on) * overdrive_share(0.5 * (V(a, vss) + V(b, vss)), modulation_linear, modulation_square)) * V(a, b); \
    I(a, b) <+ ddt((coff + (con - coff) * (on)) * V(a, b)); \
    I(a, vss) <+ ddt((on) * cin * V(a, vss)); \
    I(b, vss) <+ ddt((on) * cout * V(b, vss));

// A pair of switches, p side and n side, with one enable. When on, the pair's gates, joined at their
// driver, couple the middle of the p channel to the middle of the n channel through cgate.
`define PAIR(a_p, b_p, a_n, b_n, enable, gon, goff, con, coff, cin, cout, cgate) \
    `SWITCH(a_p, b_p, `ON(enable), gon, goff, con, coff, cin, cout) \
    `SWITCH(a_n, b_n, `ON(enable), gon, goff, con, coff, cin, cout) \
    I(a_p, a_n) <+ ddt(0.25 * `ON(enable) * cgate * (V(a_p, a_n) + V(b_p, b_n))); \
    I(b_p, b_n) <+ ddt(0.25 * `ON(enable) * cgate * (V(a_p, a_n) + V(b_p, b_n)));

module vm_va(in_p, in_n, out_p, out_n,
             straight_n_5, straight_n_4, straight_n_3, straight_n_2, straight_n_1, straight_n_0,
             cross_n_5, cross_n_4, cross_n_3, cross_n_2, cross_n_1, cross_n_0, vdd, vss);
    inout in_p, in_n, out_p, out_n, vdd, vss;
    input straight_n_5, straight_n_4, straight_n_3, straight_n_2, straight_n_1, straight_n_0;
    input cross_n_5, cross_n_4, cross_n_3, cross_n_2, cross_n_1, cross_n_0;
    electrical in_p, in_n, out_p, out_n, vdd, vss;
    electrical straight_n_5, straight_n_4, straight_n_3, straight_n_2, straight_n_1, straight_n_0;
    electrical cross_n_5, cross_n_4, cross_n_3, cross_n_2, cross_n_1, cross_n_0;

    // Each switch: on and off conductance (S) and capacitance (F) across it, the capacitance that it
    // adds to its input and output node when on, and the gate coupling of its pair when on. goff is
    // negative, because the off switch's path through its gate and rhigh to the driver is a T network,
    // whose equivalent branch across the switch has a negative real part.
    parameter real gon_straight_0 = 0, goff_straight_0 = 0, con_straight_0 = 0, coff_straight_0 = 0, cin_straight_0 = 0, cout_straight_0 = 0, cgate_straight_0 = 0;
    parameter real gon_straight_1 = 0, goff_straight_1 = 0, con_straight_1 = 0, coff_straight_1 = 0, cin_straight_1 = 0, cout_straight_1 = 0, cgate_straight_1 = 0;
    parameter real gon_straight_2 = 0, goff_straight_2 = 0, con_straight_2 = 0, coff_straight_2 = 0, cin_straight_2 = 0, cout_straight_2 = 0, cgate_straight_2 = 0;
    parameter real gon_straight_3 = 0, goff_straight_3 = 0, con_straight_3 = 0, coff_straight_3 = 0, cin_straight_3 = 0, cout_straight_3 = 0, cgate_straight_3 = 0;
    parameter real gon_straight_4 = 0, goff_straight_4 = 0, con_straight_4 = 0, coff_straight_4 = 0, cin_straight_4 = 0, cout_straight_4 = 0, cgate_straight_4 = 0;
    parameter real gon_straight_5 = 0, goff_straight_5 = 0, con_straight_5 = 0, coff_straight_5 = 0, cin_straight_5 = 0, cout_straight_5 = 0, cgate_straight_5 = 0;
    parameter real gon_cross_0 = 0, goff_cross_0 = 0, con_cross_0 = 0, coff_cross_0 = 0, cin_cross_0 = 0, cout_cross_0 = 0, cgate_cross_0 = 0;
    parameter real gon_cross_1 = 0, goff_cross_1 = 0, con_cross_1 = 0, coff_cross_1 = 0, cin_cross_1 = 0, cout_cross_1 = 0, cgate_cross_1 = 0;
    parameter real gon_cross_2 = 0, goff_cross_2 = 0, con_cross_2 = 0, coff_cross_2 = 0, cin_cross_2 = 0, cout_cross_2 = 0, cgate_cross_2 = 0;
    parameter real gon_cross_3 = 0, goff_cross_3 = 0, con_cross_3 = 0, coff_cross_3 = 0, cin_cross_3 = 0, cout_cross_3 = 0, cgate_cross_3 = 0;
    parameter real gon_cross_4 = 0, goff_cross_4 = 0, con_cross_4 = 0, coff_cross_4 = 0, cin_cross_4 = 0, cout_cross_4 = 0, cgate_cross_4 = 0;
    parameter real gon_cross_5 = 0, goff_cross_5 = 0, con_cross_5 = 0, coff_cross_5 = 0, cin_cross_5 = 0, cout_cross_5 = 0, cgate_cross_5 = 0;

    // Every switch off: terminations with the node loss (S), node capacitance (F), and the coupling
    // between the two inputs and between the two outputs
    parameter real gnode_in = 0, cnode_in = 0, gnode_out = 0, cnode_out = 0;
    parameter real gpair_in = 0, cpair_in = 0, gpair_out = 0, cpair_out = 0;

    // Ron modulation: the on conductance, as a share of its small-signal value, is
    // 1 + modulation_linear * v + modulation_square * v^2 at a channel voltage v (V) against vss
    parameter real modulation_linear = 0, modulation_square = 0;

    // Width of the enable's switching about vdd/2 (V)
    parameter real enable_width = 0.02 from (0:inf);

    // Share of the on conductance left at channel voltage v, kept above zero by a smooth floor
    analog function real overdrive_share;
        input v, linear, square;
        real v, linear, square, share;
        begin
            share = 1.0 + linear * v + square * v * v;
            overdrive_share = 0.5 * (share + sqrt(share * share + 1e-6));
        end
    endfunction

    analog begin
        // Fixed network
        I(in_p, vss) <+ gnode_in * V(in_p, vss) + ddt(cnode_in * V(in_p, vss));
        I(in_n, vss) <+ gnode_in * V(in_n, vss) + ddt(cnode_in * V(in_n, vss));
        I(out_p, vss) <+ gnode_out * V(out_p, vss) + ddt(cnode_out * V(out_p, vss));
        I(out_n, vss) <+ gnode_out * V(out_n, vss) + ddt(cnode_out * V(out_n, vss));
        I(in_p, in_n) <+ gpair_in * V(in_p, in_n) + ddt(cpair_in * V(in_p, in_n));
        I(out_p, out_n) <+ gpair_out * V(out_p, out_n) + ddt(cpair_out * V(out_p, out_n));

        // Straight and crossed pairs of each bit
        `PAIR(in_p, out_p, in_n, out_n, straight_n_0, gon_straight_0, goff_straight_0, con_straight_0, coff_straight_0, cin_straight_0, cout_straight_0, cgate_straight_0)
        `PAIR(in_p, out_n, in_n, out_p, cross_n_0, gon_cross_0, goff_cross_0, con_cross_0, coff_cross_0, cin_cross_0, cout_cross_0, cgate_cross_0)
        `PAIR(in_p, out_p, in_n, out_n, straight_n_1, gon_straight_1, goff_straight_1, con_straight_1, coff_straight_1, cin_straight_1, cout_straight_1, cgate_straight_1)
        `PAIR(in_p, out_n, in_n, out_p, cross_n_1, gon_cross_1, goff_cross_1, con_cross_1, coff_cross_1, cin_cross_1, cout_cross_1, cgate_cross_1)
        `PAIR(in_p, out_p, in_n, out_n, straight_n_2, gon_straight_2, goff_straight_2, con_straight_2, coff_straight_2, cin_straight_2, cout_straight_2, cgate_straight_2)
        `PAIR(in_p, out_n, in_n, out_p, cross_n_2, gon_cross_2, goff_cross_2, con_cross_2, coff_cross_2, cin_cross_2, cout_cross_2, cgate_cross_2)
        `PAIR(in_p, out_p, in_n, out_n, straight_n_3, gon_straight_3, goff_straight_3, con_straight_3, coff_straight_3, cin_straight_3, cout_straight_3, cgate_straight_3)
        `PAIR(in_p, out_n, in_n, out_p, cross_n_3, gon_cross_3, goff_cross_3, con_cross_3, coff_cross_3, cin_cross_3, cout_cross_3, cgate_cross_3)
        `PAIR(in_p, out_p, in_n, out_n, straight_n_4, gon_straight_4, goff_straight_4, con_straight_4, coff_straight_4, cin_straight_4, cout_straight_4, cgate_straight_4)
        `PAIR(in_p, out_n, in_n, out_p, cross_n_4, gon_cross_4, goff_cross_4, con_cross_4, coff_cross_4, cin_cross_4, cout_cross_4, cgate_cross_4)
        `PAIR(in_p, out_p, in_n, out_n, straight_n_5, gon_straight_5, goff_straight_5, con_straight_5, coff_straight_5, cin_straight_5, cout_straight_5, cgate_straight_5)
        `PAIR(in_p, out_n, in_n, out_p, cross_n_5, gon_cross_5, goff_cross_5, con_cross_5, coff_cross_5, cin_cross_5, cout_cross_5, cgate_cross_5)
    end
endmodule
