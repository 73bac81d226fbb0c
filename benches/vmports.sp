phovec impedances around the I vm at 28 GHz
* The hybrid, the matching sections and the combiner of the core with the I vm taken out. Ports 1
* and 2 look into the input section of the I path, ports 3 and 4 into its output section. rf_a and
* rf_b see the 50 ohm single-ended terminations of the sparam bench, and the Q vm sits in its own
* path at full scale, straight and then crossed, as the constant-impedance coding holds it.

vpi_p i_in_p 0 dc 0 ac 1 portnum 1 z0 50
vpi_n i_in_n 0 dc 0 ac 1 portnum 2 z0 50
vpo_p i_out_p 0 dc 0 ac 1 portnum 3 z0 50
vpo_n i_out_n 0 dc 0 ac 1 portnum 4 z0 50
rta_p rf_a_p 0 50
rta_n rf_a_n 0 50
rtb_p rf_b_p 0 50
rtb_n rf_b_n 0 50

vsup vdd 0 {vdd}
xhybrid rf_a_p rf_a_n i_hyb_p i_hyb_n q_hyb_p q_hyb_n 0 qhyb
ximatch_i i_hyb_p i_hyb_n i_in_p i_in_n 0 imatch
ximatch_q q_hyb_p q_hyb_n q_in_p q_in_n 0 imatch
xomatch_i i_out_p i_out_n i_cmb_p i_cmb_n 0 omatch
xomatch_q q_out_p q_out_n q_cmb_p q_cmb_n 0 omatch
xcombiner i_cmb_p i_cmb_n q_cmb_p q_cmb_n rf_b_p rf_b_n 0 wcomb

* Q vm, code set from the control block
vstraight vstraight 0 {vdd}
vcross vcross 0 {vdd}
rs5 vstraight qs5 1k
rs4 vstraight qs4 1k
rs3 vstraight qs3 1k
rs2 vstraight qs2 1k
rs1 vstraight qs1 1k
rs0 vstraight qs0 1k
rc5 vcross qc5 1k
rc4 vcross qc4 1k
rc3 vcross qc3 1k
rc2 vcross qc2 1k
rc1 vcross qc1 1k
rc0 vcross qc0 1k
xvm_q q_in_p q_in_n q_out_p q_out_n qs5 qs4 qs3 qs2 qs1 qs0 qc5 qc4 qc3 qc2 qc1 qc0 vdd 0 vm

.control
let vsupply = @vsup[dc]
foreach qcode 63 -63
  if $qcode > 0
    alter vstraight dc = 0
  end
  if $qcode < 0
    alter vstraight dc = vsupply
    alter vcross dc = 0
  end
  sp lin 1 28e9 28e9

  * differential-mode reflections, halved to one side's impedance
  let sdd_source = (S_1_1 - S_1_2 - S_2_1 + S_2_2) / 2
  let sdd_load = (S_3_3 - S_3_4 - S_4_3 + S_4_4) / 2
  let scc_source = (S_1_1 + S_1_2 + S_2_1 + S_2_2) / 2
  let scc_load = (S_3_3 + S_3_4 + S_4_3 + S_4_4) / 2
  let z_source = 50 * (1 + sdd_source) / (1 - sdd_source)
  let z_load = 50 * (1 + sdd_load) / (1 - sdd_load)
  let zc_source = 50 * (1 + scc_source) / (1 - scc_source)
  let zc_load = 50 * (1 + scc_load) / (1 - scc_load)
  let leak = abs((S_3_1 - S_3_2 - S_4_1 + S_4_2) / 2)

  let rs = real(z_source)
  let xs = imag(z_source)
  let rl = real(z_load)
  let xl = imag(z_load)
  let rcs = real(zc_source)
  let xcs = imag(zc_source)
  let rcl = real(zc_load)
  let xcl = imag(zc_load)
  echo "Q code $qcode: source $&rs $&xs ohm, load $&rl $&xl ohm a side (differential mode)"
  echo "Q code $qcode: source $&rcs $&xcs ohm, load $&rcl $&xcl ohm a side (common mode)"
  echo "Q code $qcode: hybrid i to combiner a through the Q path $&leak"
  echo "source_r_ohm = $&rs"
  echo "source_x_ohm = $&xs"
  echo "load_r_ohm = $&rl"
  echo "load_x_ohm = $&xl"
end
.endc
.end
