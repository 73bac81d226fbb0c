* phovec core

.subckt phovec_core rf_a_p rf_a_n rf_b_p rf_b_n
+ i_straight_n_5 i_straight_n_4 i_straight_n_3 i_straight_n_2 i_straight_n_1 i_straight_n_0
+ i_cross_n_5 i_cross_n_4 i_cross_n_3 i_cross_n_2 i_cross_n_1 i_cross_n_0
+ q_straight_n_5 q_straight_n_4 q_straight_n_3 q_straight_n_2 q_straight_n_1 q_straight_n_0
+ q_cross_n_5 q_cross_n_4 q_cross_n_3 q_cross_n_2 q_cross_n_1 q_cross_n_0
+ vdd vss

* quadrature split
xhybrid rf_a_p rf_a_n i_hyb_p i_hyb_n q_hyb_p q_hyb_n vss qhyb

* hybrid to vm node level
ximatch_i i_hyb_p i_hyb_n i_in_p i_in_n vss imatch
ximatch_q q_hyb_p q_hyb_n q_in_p q_in_n vss imatch

* I and Q vector modulators
xvm_i i_in_p i_in_n i_out_p i_out_n
+ i_straight_n_5 i_straight_n_4 i_straight_n_3 i_straight_n_2 i_straight_n_1 i_straight_n_0
+ i_cross_n_5 i_cross_n_4 i_cross_n_3 i_cross_n_2 i_cross_n_1 i_cross_n_0
+ vdd vss vm
xvm_q q_in_p q_in_n q_out_p q_out_n
+ q_straight_n_5 q_straight_n_4 q_straight_n_3 q_straight_n_2 q_straight_n_1 q_straight_n_0
+ q_cross_n_5 q_cross_n_4 q_cross_n_3 q_cross_n_2 q_cross_n_1 q_cross_n_0
+ vdd vss vm

* vm node level to combiner
xomatch_i i_out_p i_out_n i_cmb_p i_cmb_n vss omatch
xomatch_q q_out_p q_out_n q_cmb_p q_cmb_n vss omatch

* combiner
xcombiner i_cmb_p i_cmb_n q_cmb_p q_cmb_n rf_b_p rf_b_n vss wcomb

.ends phovec_core
