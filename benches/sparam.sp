phovec S-parameters over the 64 states
.include ../spice/phovec_core.spice
.include enables.spice
.include ../build/table/enables.spice

* four single-ended 50 ohm ports, mixed-mode in the post
vpa_p rf_a_p 0 dc 0 ac 1 portnum 1 z0 50
vpa_n rf_a_n 0 dc 0 ac 1 portnum 2 z0 50
vpb_p rf_b_p 0 dc 0 ac 1 portnum 3 z0 50
vpb_n rf_b_n 0 dc 0 ac 1 portnum 4 z0 50

vsup vdd 0 {vdd}
xdut rf_a_p rf_a_n rf_b_p rf_b_n
+ i_straight_n_5 i_straight_n_4 i_straight_n_3 i_straight_n_2 i_straight_n_1 i_straight_n_0 i_cross_n_5 i_cross_n_4 i_cross_n_3 i_cross_n_2 i_cross_n_1 i_cross_n_0 q_straight_n_5 q_straight_n_4 q_straight_n_3 q_straight_n_2 q_straight_n_1 q_straight_n_0 q_cross_n_5 q_cross_n_4 q_cross_n_3 q_cross_n_2 q_cross_n_1 q_cross_n_0
+ vdd 0 phovec_core

* KLU, because Sparse 1.3 spends most of each solve ordering the RC view of the vm
.option klu

.control
set appendwrite
shell rm -f sparam.txt
let vsupply = @vsup[dc]
let state = 0
while state < 64
  foreach enable $table_enables
    let level = table_{$enable}[state] * vsupply
    alter ve_{$enable} dc = level
  end
  sp lin 13 26e9 32e9
  wrdata sparam.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
  let state = state + 1
end
.endc
.end
