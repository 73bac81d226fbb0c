* phovec core

.subckt phovec_core rf_a_p rf_a_n rf_b_p rf_b_n
+ i_straight_n_5 i_straight_n_4 i_straight_n_3 i_straight_n_2 i_straight_n_1 i_straight_n_0
+ i_cross_n_5 i_cross_n_4 i_cross_n_3 i_cross_n_2 i_cross_n_1 i_cross_n_0
+ q_straight_n_5 q_straight_n_4 q_straight_n_3 q_straight_n_2 q_straight_n_1 q_straight_n_0
+ q_cross_n_5 q_cross_n_4 q_cross_n_3 q_cross_n_2 q_cross_n_1 q_cross_n_0
+ vdd vss

* quadrature split
xhybrid rf_a_p rf_a_n i_in_p i_in_n q_in_p q_in_n vss qhyb

* I and Q vector modulators
xvm_i i_in_p i_in_n i_out_p i_out_n
+ i_straight_n_5 i_straight_n_4 i_straight_n_3 i_straight_n_2 i_straight_n_1 i_straight_n_0
+ i_cross_n_5 i_cross_n_4 i_cross_n_3 i_cross_n_2 i_cross_n_1 i_cross_n_0
+ vdd vss vm
xvm_q q_in_p q_in_n q_out_p q_out_n
+ q_straight_n_5 q_straight_n_4 q_straight_n_3 q_straight_n_2 q_straight_n_1 q_straight_n_0
+ q_cross_n_5 q_cross_n_4 q_cross_n_3 q_cross_n_2 q_cross_n_1 q_cross_n_0
+ vdd vss vm

* combiner
xcombiner i_out_p i_out_n q_out_p q_out_n rf_b_p rf_b_n vss wcomb

.ends phovec_core
