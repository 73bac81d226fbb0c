* Enable sources of the AC benches
* Each enable comes from a DC source through 1 kohm, set per state from the code table.
ve_i_straight_n_5 se_i_straight_n_5 0 dc 0
re_i_straight_n_5 se_i_straight_n_5 i_straight_n_5 1k
ve_i_straight_n_4 se_i_straight_n_4 0 dc 0
re_i_straight_n_4 se_i_straight_n_4 i_straight_n_4 1k
ve_i_straight_n_3 se_i_straight_n_3 0 dc 0
re_i_straight_n_3 se_i_straight_n_3 i_straight_n_3 1k
ve_i_straight_n_2 se_i_straight_n_2 0 dc 0
re_i_straight_n_2 se_i_straight_n_2 i_straight_n_2 1k
ve_i_straight_n_1 se_i_straight_n_1 0 dc 0
re_i_straight_n_1 se_i_straight_n_1 i_straight_n_1 1k
ve_i_straight_n_0 se_i_straight_n_0 0 dc 0
re_i_straight_n_0 se_i_straight_n_0 i_straight_n_0 1k
ve_i_cross_n_5 se_i_cross_n_5 0 dc 0
re_i_cross_n_5 se_i_cross_n_5 i_cross_n_5 1k
ve_i_cross_n_4 se_i_cross_n_4 0 dc 0
re_i_cross_n_4 se_i_cross_n_4 i_cross_n_4 1k
ve_i_cross_n_3 se_i_cross_n_3 0 dc 0
re_i_cross_n_3 se_i_cross_n_3 i_cross_n_3 1k
ve_i_cross_n_2 se_i_cross_n_2 0 dc 0
re_i_cross_n_2 se_i_cross_n_2 i_cross_n_2 1k
ve_i_cross_n_1 se_i_cross_n_1 0 dc 0
re_i_cross_n_1 se_i_cross_n_1 i_cross_n_1 1k
ve_i_cross_n_0 se_i_cross_n_0 0 dc 0
re_i_cross_n_0 se_i_cross_n_0 i_cross_n_0 1k
ve_q_straight_n_5 se_q_straight_n_5 0 dc 0
re_q_straight_n_5 se_q_straight_n_5 q_straight_n_5 1k
ve_q_straight_n_4 se_q_straight_n_4 0 dc 0
re_q_straight_n_4 se_q_straight_n_4 q_straight_n_4 1k
ve_q_straight_n_3 se_q_straight_n_3 0 dc 0
re_q_straight_n_3 se_q_straight_n_3 q_straight_n_3 1k
ve_q_straight_n_2 se_q_straight_n_2 0 dc 0
re_q_straight_n_2 se_q_straight_n_2 q_straight_n_2 1k
ve_q_straight_n_1 se_q_straight_n_1 0 dc 0
re_q_straight_n_1 se_q_straight_n_1 q_straight_n_1 1k
ve_q_straight_n_0 se_q_straight_n_0 0 dc 0
re_q_straight_n_0 se_q_straight_n_0 q_straight_n_0 1k
ve_q_cross_n_5 se_q_cross_n_5 0 dc 0
re_q_cross_n_5 se_q_cross_n_5 q_cross_n_5 1k
ve_q_cross_n_4 se_q_cross_n_4 0 dc 0
re_q_cross_n_4 se_q_cross_n_4 q_cross_n_4 1k
ve_q_cross_n_3 se_q_cross_n_3 0 dc 0
re_q_cross_n_3 se_q_cross_n_3 q_cross_n_3 1k
ve_q_cross_n_2 se_q_cross_n_2 0 dc 0
re_q_cross_n_2 se_q_cross_n_2 q_cross_n_2 1k
ve_q_cross_n_1 se_q_cross_n_1 0 dc 0
re_q_cross_n_1 se_q_cross_n_1 q_cross_n_1 1k
ve_q_cross_n_0 se_q_cross_n_0 0 dc 0
re_q_cross_n_0 se_q_cross_n_0 q_cross_n_0 1k
