phovec transient function, eight words through the decoder
.include ../spice/phovec.spice

* Words 0 11 22 29 39 44 49 58, clocked every 3.6 ns from 1.6 ns. Each word is set 0.1 ns after the
* edge before its own, which leaves the decoder's logic 3.5 ns of setup (1.38 ns needed at the slow
* Liberty corner). On the matched core the slowest gates come within 1% of their rails 2.97 ns after
* an edge at ss_cold, so each window starts 3.2 ns after its edge, and the post withholds the figure
* if a gate is still moving then.
* They differ in their low and high phase bits, so a swapped phase or enable wire changes a state.

vsup vdd 0 {vdd}

* reset, load and clock
vrst srst_n 0 pwl(0 0 0.10n 0 0.13n {vdd})
rrst srst_n rst_n 200
vload sload 0 pwl(0 0 0.10n 0 0.13n {vdd})
rload sload load 200
vclk sclk 0 pulse(0 {vdd} 1.6n 20p 20p 0.3n 3.6n)
rclk sclk clk 200

* phase word
vphase_5 sphase_5 0 pwl(0 0 12.50n 0 12.53n {vdd})
vphase_4 sphase_4 0 pwl(0 0 5.30n 0 5.33n {vdd} 12.50n {vdd} 12.53n 0 19.70n 0 19.73n {vdd})
vphase_3 sphase_3 0 pwl(0 0 1.70n 0 1.73n {vdd} 5.30n {vdd} 5.33n 0 8.90n 0 8.93n {vdd} 12.50n {vdd} 12.53n 0 16.10n 0 16.13n {vdd} 19.70n {vdd} 19.73n 0 23.30n 0 23.33n {vdd})
vphase_2 sphase_2 0 pwl(0 0 5.30n 0 5.33n {vdd} 19.70n {vdd} 19.73n 0)
vphase_1 sphase_1 0 pwl(0 0 1.70n 0 1.73n {vdd} 8.90n {vdd} 8.93n 0 12.50n 0 12.53n {vdd} 16.10n {vdd} 16.13n 0 23.30n 0 23.33n {vdd})
vphase_0 sphase_0 0 pwl(0 0 1.70n 0 1.73n {vdd} 5.30n {vdd} 5.33n 0 8.90n 0 8.93n {vdd} 16.10n {vdd} 16.13n 0 19.70n 0 19.73n {vdd} 23.30n {vdd} 23.33n 0)
rphase_5 sphase_5 phase_5 200
rphase_4 sphase_4 phase_4 200
rphase_3 sphase_3 phase_3 200
rphase_2 sphase_2 phase_2 200
rphase_1 sphase_1 phase_1 200
rphase_0 sphase_0 phase_0 200

* carrier, on from 3.0 to 3.4 ns after each clock edge
.param carrier_volts=0.14
venvelope envelope 0 pwl(0 0 4.60n 0 4.68n 1 4.96n 1 5.00n 0 8.20n 0 8.28n 1 8.56n 1 8.60n 0 11.80n 0 11.88n 1 12.16n 1 12.20n 0 15.40n 0 15.48n 1 15.76n 1 15.80n 0 19.00n 0 19.08n 1 19.36n 1 19.40n 0 22.60n 0 22.68n 1 22.96n 1 23.00n 0 26.20n 0 26.28n 1 26.56n 1 26.60n 0 29.80n 0 29.88n 1 30.16n 1 30.20n 0)
bcarrier_p carrier_p 0 v = carrier_volts * v(envelope) * sin(2 * pi * 28e9 * time)
bcarrier_n carrier_n 0 v = -carrier_volts * v(envelope) * sin(2 * pi * 28e9 * time)
rsource_p carrier_p rf_a_p 50
rsource_n carrier_n rf_a_n 50
rload_p rf_b_p 0 50
rload_n rf_b_n 0 50

xdut rf_a_p rf_a_n rf_b_p rf_b_n clk rst_n load phase_5 phase_4 phase_3 phase_2 phase_1 phase_0 vdd 0 phovec

* Trapezoidal steps follow the truncation error alone, so they shrink under the carrier and grow between
* words. They kept the phase of word 11 against word 0 within 0.05 degrees of a 0.25 ps gear run, where
* 1 ps gear steps were 0.4 degrees off through their numerical damping.
.option method=trap

* KLU, because the default sparse solver spent over 70% of a run refactoring the matrix at ss_cold.
.option klu

.control
save carrier_p carrier_n rf_b_p rf_b_n  xdut.i_straight_n_5 xdut.i_straight_n_4 xdut.i_straight_n_3 xdut.i_straight_n_2 xdut.i_straight_n_1 xdut.i_straight_n_0  xdut.i_cross_n_5 xdut.i_cross_n_4 xdut.i_cross_n_3 xdut.i_cross_n_2 xdut.i_cross_n_1 xdut.i_cross_n_0  xdut.q_straight_n_5 xdut.q_straight_n_4 xdut.q_straight_n_3 xdut.q_straight_n_2 xdut.q_straight_n_1 xdut.q_straight_n_0  xdut.q_cross_n_5 xdut.q_cross_n_4 xdut.q_cross_n_3 xdut.q_cross_n_2 xdut.q_cross_n_1 xdut.q_cross_n_0 xdut.xcore.xvm_i.straight_gate_p5 xdut.xcore.xvm_i.straight_gate_p4 xdut.xcore.xvm_i.straight_gate_p3 xdut.xcore.xvm_i.straight_gate_p2 xdut.xcore.xvm_i.straight_gate_p1 xdut.xcore.xvm_i.straight_gate_p0 xdut.xcore.xvm_i.cross_gate_p5 xdut.xcore.xvm_i.cross_gate_p4 xdut.xcore.xvm_i.cross_gate_p3 xdut.xcore.xvm_i.cross_gate_p2 xdut.xcore.xvm_i.cross_gate_p1 xdut.xcore.xvm_i.cross_gate_p0
tran 1p 30.25n 0 20p
wrdata tran.txt v(carrier_p) v(carrier_n) v(rf_b_p) v(rf_b_n) v(xdut.i_straight_n_5) v(xdut.i_straight_n_4) v(xdut.i_straight_n_3) v(xdut.i_straight_n_2) v(xdut.i_straight_n_1) v(xdut.i_straight_n_0) v(xdut.i_cross_n_5) v(xdut.i_cross_n_4) v(xdut.i_cross_n_3) v(xdut.i_cross_n_2) v(xdut.i_cross_n_1) v(xdut.i_cross_n_0) v(xdut.q_straight_n_5) v(xdut.q_straight_n_4) v(xdut.q_straight_n_3) v(xdut.q_straight_n_2) v(xdut.q_straight_n_1) v(xdut.q_straight_n_0) v(xdut.q_cross_n_5) v(xdut.q_cross_n_4) v(xdut.q_cross_n_3) v(xdut.q_cross_n_2) v(xdut.q_cross_n_1) v(xdut.q_cross_n_0)
wrdata gates.txt v(xdut.xcore.xvm_i.straight_gate_p5) v(xdut.xcore.xvm_i.straight_gate_p4) v(xdut.xcore.xvm_i.straight_gate_p3) v(xdut.xcore.xvm_i.straight_gate_p2) v(xdut.xcore.xvm_i.straight_gate_p1) v(xdut.xcore.xvm_i.straight_gate_p0) v(xdut.xcore.xvm_i.cross_gate_p5) v(xdut.xcore.xvm_i.cross_gate_p4) v(xdut.xcore.xvm_i.cross_gate_p3) v(xdut.xcore.xvm_i.cross_gate_p2) v(xdut.xcore.xvm_i.cross_gate_p1) v(xdut.xcore.xvm_i.cross_gate_p0)
.endc
.end
