* phovec with its decoder
.include phovec_core.spice

.subckt phovec rf_a_p rf_a_n rf_b_p rf_b_n clk rst_n load
+ phase_5 phase_4 phase_3 phase_2 phase_1 phase_0 vdd vss

xdecoder clk rst_n load phase_5 phase_4 phase_3 phase_2 phase_1 phase_0
+ i_straight_n_5 i_straight_n_4 i_straight_n_3 i_straight_n_2 i_straight_n_1 i_straight_n_0
+ i_cross_n_5 i_cross_n_4 i_cross_n_3 i_cross_n_2 i_cross_n_1 i_cross_n_0
+ q_straight_n_5 q_straight_n_4 q_straight_n_3 q_straight_n_2 q_straight_n_1 q_straight_n_0
+ q_cross_n_5 q_cross_n_4 q_cross_n_3 q_cross_n_2 q_cross_n_1 q_cross_n_0
+ vdd vss decoder

xcore rf_a_p rf_a_n rf_b_p rf_b_n
+ i_straight_n_5 i_straight_n_4 i_straight_n_3 i_straight_n_2 i_straight_n_1 i_straight_n_0
+ i_cross_n_5 i_cross_n_4 i_cross_n_3 i_cross_n_2 i_cross_n_1 i_cross_n_0
+ q_straight_n_5 q_straight_n_4 q_straight_n_3 q_straight_n_2 q_straight_n_1 q_straight_n_0
+ q_cross_n_5 q_cross_n_4 q_cross_n_3 q_cross_n_2 q_cross_n_1 q_cross_n_0
+ vdd vss phovec_core

.ends phovec
