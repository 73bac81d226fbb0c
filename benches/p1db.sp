phovec input compression at 28 GHz from port {port}
.include {header}
.include {netlist}
.include {root}/spice/phovec_core.spice
.include {root}/benches/enables.spice
.include {root}/build/table/enables.spice

* One port a run: benches/p1db.py runs the port A deck and then the port B deck.
* Available power rises from -10 to +18 dBm over 2.86 ns (0.35 dB a carrier period), an exponential ramp,
* so the network's delay only shifts the gain by a constant.
.param ramp_start_volts=0.2828 ramp_decades=1.4 ramp_seconds=2.8571n tone_volts=0.8944
vramp_on ramp_on 0 dc 1
vtone_on tone_on 0 dc 0
bdrive drive 0 v = v(ramp_on) * ramp_start_volts * pwr(10, ramp_decades * time / ramp_seconds) * sin(2 * pi * 28e9 * time)
+ + v(tone_on) * tone_volts * (sin(2 * pi * 27.5e9 * time) + sin(2 * pi * 28.5e9 * time))

* A source at each port; the idle one is a 50 ohm load
vport_a port_a 0 dc {port_a}
vport_b port_b 0 dc {port_b}
bcarrier_a_p carrier_a_p 0 v = 0.5 * v(port_a) * v(drive)
bcarrier_a_n carrier_a_n 0 v = -0.5 * v(port_a) * v(drive)
bcarrier_b_p carrier_b_p 0 v = 0.5 * v(port_b) * v(drive)
bcarrier_b_n carrier_b_n 0 v = -0.5 * v(port_b) * v(drive)
rsource_a_p carrier_a_p rf_a_p 50
rsource_a_n carrier_a_n rf_a_n 50
rsource_b_p carrier_b_p rf_b_p 50
rsource_b_n carrier_b_n rf_b_n 50

* Sparse 1.3, not KLU: on the core with its matching sections KLU stopped with a time step too
* small in the first ramp, where Sparse runs it

vsup vdd 0 {{vdd}}
xdut rf_a_p rf_a_n rf_b_p rf_b_n
+ i_straight_n_5 i_straight_n_4 i_straight_n_3 i_straight_n_2 i_straight_n_1 i_straight_n_0 i_cross_n_5 i_cross_n_4 i_cross_n_3 i_cross_n_2 i_cross_n_1 i_cross_n_0 q_straight_n_5 q_straight_n_4 q_straight_n_3 q_straight_n_2 q_straight_n_1 q_straight_n_0 q_cross_n_5 q_cross_n_4 q_cross_n_3 q_cross_n_2 q_cross_n_1 q_cross_n_0
+ vdd 0 phovec_core

.control
shell rm -f {prefix}_*.txt twotone.txt
let vsupply = @vsup[dc]
save drive rf_a_p rf_a_n rf_b_p rf_b_n

* the state that compresses most from this port
foreach state {states}
  foreach enable $table_enables
    let level = table_{{$enable}}[$state] * vsupply
    alter ve_{{$enable}} dc = level
  end
  tran 0.5p 3.05n 0 1p
  wrdata {prefix}_{{$state}}.txt v(drive) v({out_p}) v({out_n})
end
{twotone}
.endc
.end
