phovec RMS current of the vm pins and terminations at 28 GHz
.include enables.spice
.include ../build/table/enables.spice

* Available power of the driven port, +10 dBm by default. An AC analysis is linear, so every current
* is the small-signal one scaled to this power. It over-states the current once the circuit compresses.
.param available_dbm=10

* Drive one port from a 100 ohm differential source and load the other with 100 ohm
vdrive_a_p drive_a_p 0 dc 0 ac {0.5 * sqrt(8 * 100 * 1e-3 * pwr(10, available_dbm / 10))}
vdrive_a_n drive_a_n 0 dc 0 ac {0.5 * sqrt(8 * 100 * 1e-3 * pwr(10, available_dbm / 10))} 180
vdrive_b_p drive_b_p 0 dc 0 ac 0
vdrive_b_n drive_b_n 0 dc 0 ac 0 180
rsource_a_p drive_a_p rf_a_p 50
rsource_a_n drive_a_n rf_a_n 50
rsource_b_p drive_b_p rf_b_p 50
rsource_b_n drive_b_n rf_b_n 50

vsup vdd 0 {vdd}

* Copy the core's blocks as spice/phovec_core.spice wires them, with a 0 V source in series with
* each vm pin, so that i(vpin_...) is the current into that pin of the vm
xhybrid rf_a_p rf_a_n i_hyb_p i_hyb_n q_hyb_p q_hyb_n 0 qhyb
ximatch_i i_hyb_p i_hyb_n i_in_p i_in_n 0 imatch
ximatch_q q_hyb_p q_hyb_n q_in_p q_in_n 0 imatch
vpin_i_in_p i_in_p vm_i_in_p dc 0
vpin_i_in_n i_in_n vm_i_in_n dc 0
vpin_i_out_p i_out_p vm_i_out_p dc 0
vpin_i_out_n i_out_n vm_i_out_n dc 0
xvm_i vm_i_in_p vm_i_in_n vm_i_out_p vm_i_out_n
+ i_straight_n_5 i_straight_n_4 i_straight_n_3 i_straight_n_2 i_straight_n_1 i_straight_n_0
+ i_cross_n_5 i_cross_n_4 i_cross_n_3 i_cross_n_2 i_cross_n_1 i_cross_n_0
+ vdd 0 vm
vpin_q_in_p q_in_p vm_q_in_p dc 0
vpin_q_in_n q_in_n vm_q_in_n dc 0
vpin_q_out_p q_out_p vm_q_out_p dc 0
vpin_q_out_n q_out_n vm_q_out_n dc 0
xvm_q vm_q_in_p vm_q_in_n vm_q_out_p vm_q_out_n
+ q_straight_n_5 q_straight_n_4 q_straight_n_3 q_straight_n_2 q_straight_n_1 q_straight_n_0
+ q_cross_n_5 q_cross_n_4 q_cross_n_3 q_cross_n_2 q_cross_n_1 q_cross_n_0
+ vdd 0 vm
xomatch_i i_out_p i_out_n i_cmb_p i_cmb_n 0 omatch
xomatch_q q_out_p q_out_n q_cmb_p q_cmb_n 0 omatch
xcombiner i_cmb_p i_cmb_n q_cmb_p q_cmb_n rf_b_p rf_b_n 0 wcomb

* Measure the terminations on replicas. The extraction renumbers the vm's devices and puts wiring
* resistance between each termination and both its pin and vss, so neither a probe by name nor a
* replica at the pin's voltage gives its current. Each replica here has 1 V on one terminal (1, 2 or
* bulk) and 0 V on the others, so its sources carry one column of the rppd's admittance matrix at
* this corner and at the vm's 0 V bias. The post finds each rppd of the vm in cells.spice and
* multiplies that matrix by the voltages of its own three nets, read from the written plots, which
* gives its current exactly. The switch array's current is then the pin's less the termination's,
* as phasors. Sizes: the input (w 9.2 um) and output (w 6.1 um) terminations, as extracted (postsim 1)
* and as in the schematic (postsim 0).
.subckt termination_replica ground w=1u l=1u postsim=0
vdrive1_at1 drive1_1 ground dc 0 ac 1
vdrive1_at2 drive1_2 ground dc 0
vdrive1_atb drive1_b ground dc 0
xdrive1 drive1_1 drive1_2 drive1_b rppd w={w} l={l} postsim={postsim}
vdrive2_at1 drive2_1 ground dc 0
vdrive2_at2 drive2_2 ground dc 0 ac 1
vdrive2_atb drive2_b ground dc 0
xdrive2 drive2_1 drive2_2 drive2_b rppd w={w} l={l} postsim={postsim}
vdriveb_at1 driveb_1 ground dc 0
vdriveb_at2 driveb_2 ground dc 0
vdriveb_atb driveb_b ground dc 0 ac 1
xdriveb driveb_1 driveb_2 driveb_b rppd w={w} l={l} postsim={postsim}
.ends termination_replica
xreplica_in_post 0 termination_replica w=5.4u l=2.59u postsim=1
xreplica_out_post 0 termination_replica w=5.4u l=2.56u postsim=1
xreplica_in_schematic 0 termination_replica w=5.4u l=2.59u postsim=0
xreplica_out_schematic 0 termination_replica w=5.4u l=2.56u postsim=0

* KLU, because each state's operating point took 2 s with the default sparse solver on the vm's RC
* extraction and 0.4 s with KLU, for the same pin currents within 1e-12
.option klu

.control
set filetype=ascii
set appendwrite
shell rm -f currents_a.raw currents_b.raw
let vsupply = @vsup[dc]
let drive = @vdrive_a_p[acmag]

* Run every state from port A, then from port B
foreach port a b
  strcmp other $port b
  if $other = 0
    alter vdrive_a_p acmag = 0
    alter vdrive_a_n acmag = 0
    alter vdrive_b_p acmag = drive
    alter vdrive_b_n acmag = drive
  end
  let state = 0
  while state < 64
    foreach enable $table_enables
      let level = table_{$enable}[state] * vsupply
      alter ve_{$enable} dc = level
    end
    ac lin 1 28e9 28e9
    write currents_{$port}.raw

    * Drop the written plot, which leaves the loop's vectors in the constants. Each kept plot made
    * the next state slower.
    destroy all
    let state = state + 1
  end
end
.endc
.end
