phovec transient function, eight words through the decoder
.include ../spice/phovec.spice

* Words 0 11 22 29 39 44 49 58, clocked every 1.05 ns from 0.6 ns. Each word is set 0.1 ns after
* the edge before its own, which leaves the decoder's logic 0.95 ns of setup.
* They differ in their low and high phase bits, so a swapped phase or enable wire changes a state.

vsup vdd 0 {vdd}

* reset, load and clock
vrst srst_n 0 pwl(0 0 0.30n 0 0.33n {vdd})
rrst srst_n rst_n 200
vload sload 0 pwl(0 0 0.30n 0 0.33n {vdd})
rload sload load 200
vclk sclk 0 pulse(0 {vdd} 0.6n 20p 20p 0.3n 1.05n)
rclk sclk clk 200

* phase word
vphase_5 sphase_5 0 pwl(0 0 3.85n 0 3.88n {vdd})
vphase_4 sphase_4 0 pwl(0 0 1.75n 0 1.78n {vdd} 3.85n {vdd} 3.88n 0 5.95n 0 5.98n {vdd})
vphase_3 sphase_3 0 pwl(0 0 0.70n 0 0.73n {vdd} 1.75n {vdd} 1.78n 0 2.80n 0 2.83n {vdd} 3.85n {vdd} 3.88n 0 4.90n 0 4.93n {vdd} 5.95n {vdd} 5.98n 0 7.00n 0 7.03n {vdd})
vphase_2 sphase_2 0 pwl(0 0 1.75n 0 1.78n {vdd} 5.95n {vdd} 5.98n 0)
vphase_1 sphase_1 0 pwl(0 0 0.70n 0 0.73n {vdd} 2.80n {vdd} 2.83n 0 3.85n 0 3.88n {vdd} 4.90n {vdd} 4.93n 0 7.00n 0 7.03n {vdd})
vphase_0 sphase_0 0 pwl(0 0 0.70n 0 0.73n {vdd} 1.75n {vdd} 1.78n 0 2.80n 0 2.83n {vdd} 4.90n {vdd} 4.93n 0 5.95n 0 5.98n {vdd} 7.00n {vdd} 7.03n 0)
rphase_5 sphase_5 phase_5 200
rphase_4 sphase_4 phase_4 200
rphase_3 sphase_3 phase_3 200
rphase_2 sphase_2 phase_2 200
rphase_1 sphase_1 phase_1 200
rphase_0 sphase_0 phase_0 200

* carrier, on from 0.45 to 1.03 ns after each clock edge
.param carrier_volts=0.14
venvelope envelope 0 pwl(0 0 1.05n 0 1.15n 1 1.58n 1 1.63n 0 2.10n 0 2.20n 1 2.63n 1 2.68n 0 3.15n 0 3.25n 1 3.68n 1 3.73n 0 4.20n 0 4.30n 1 4.73n 1 4.78n 0 5.25n 0 5.35n 1 5.78n 1 5.83n 0 6.30n 0 6.40n 1 6.83n 1 6.88n 0 7.35n 0 7.45n 1 7.88n 1 7.93n 0 8.40n 0 8.50n 1 8.93n 1 8.98n 0)
bcarrier_p carrier_p 0 v = carrier_volts * v(envelope) * sin(2 * pi * 28e9 * time)
bcarrier_n carrier_n 0 v = -carrier_volts * v(envelope) * sin(2 * pi * 28e9 * time)
rsource_p carrier_p rf_a_p 50
rsource_n carrier_n rf_a_n 50
rload_p rf_b_p 0 50
rload_n rf_b_n 0 50

xdut rf_a_p rf_a_n rf_b_p rf_b_n clk rst_n load phase_5 phase_4 phase_3 phase_2 phase_1 phase_0 vdd 0 phovec

* Trapezoidal steps of 2 ps kept the phase of word 11 against word 0 within 0.05 degrees of a
* 0.25 ps gear run, where 1 ps gear steps were 0.4 degrees off through their numerical damping.
.option method=trap

.control
save carrier_p carrier_n rf_b_p rf_b_n  xdut.i_straight_n_5 xdut.i_straight_n_4 xdut.i_straight_n_3 xdut.i_straight_n_2 xdut.i_straight_n_1 xdut.i_straight_n_0  xdut.i_cross_n_5 xdut.i_cross_n_4 xdut.i_cross_n_3 xdut.i_cross_n_2 xdut.i_cross_n_1 xdut.i_cross_n_0  xdut.q_straight_n_5 xdut.q_straight_n_4 xdut.q_straight_n_3 xdut.q_straight_n_2 xdut.q_straight_n_1 xdut.q_straight_n_0  xdut.q_cross_n_5 xdut.q_cross_n_4 xdut.q_cross_n_3 xdut.q_cross_n_2 xdut.q_cross_n_1 xdut.q_cross_n_0 xdut.xcore.xvm_i.straight_gate_p5 xdut.xcore.xvm_i.straight_gate_p4 xdut.xcore.xvm_i.straight_gate_p3 xdut.xcore.xvm_i.straight_gate_p2 xdut.xcore.xvm_i.straight_gate_p1 xdut.xcore.xvm_i.straight_gate_p0 xdut.xcore.xvm_i.cross_gate_p5 xdut.xcore.xvm_i.cross_gate_p4 xdut.xcore.xvm_i.cross_gate_p3 xdut.xcore.xvm_i.cross_gate_p2 xdut.xcore.xvm_i.cross_gate_p1 xdut.xcore.xvm_i.cross_gate_p0
tran 1p 9n 0 2p
wrdata tran.txt v(carrier_p) v(carrier_n) v(rf_b_p) v(rf_b_n) v(xdut.i_straight_n_5) v(xdut.i_straight_n_4) v(xdut.i_straight_n_3) v(xdut.i_straight_n_2) v(xdut.i_straight_n_1) v(xdut.i_straight_n_0) v(xdut.i_cross_n_5) v(xdut.i_cross_n_4) v(xdut.i_cross_n_3) v(xdut.i_cross_n_2) v(xdut.i_cross_n_1) v(xdut.i_cross_n_0) v(xdut.q_straight_n_5) v(xdut.q_straight_n_4) v(xdut.q_straight_n_3) v(xdut.q_straight_n_2) v(xdut.q_straight_n_1) v(xdut.q_straight_n_0) v(xdut.q_cross_n_5) v(xdut.q_cross_n_4) v(xdut.q_cross_n_3) v(xdut.q_cross_n_2) v(xdut.q_cross_n_1) v(xdut.q_cross_n_0)
wrdata gates.txt v(xdut.xcore.xvm_i.straight_gate_p5) v(xdut.xcore.xvm_i.straight_gate_p4) v(xdut.xcore.xvm_i.straight_gate_p3) v(xdut.xcore.xvm_i.straight_gate_p2) v(xdut.xcore.xvm_i.straight_gate_p1) v(xdut.xcore.xvm_i.straight_gate_p0) v(xdut.xcore.xvm_i.cross_gate_p5) v(xdut.xcore.xvm_i.cross_gate_p4) v(xdut.xcore.xvm_i.cross_gate_p3) v(xdut.xcore.xvm_i.cross_gate_p2) v(xdut.xcore.xvm_i.cross_gate_p1) v(xdut.xcore.xvm_i.cross_gate_p0)
.endc
.end
