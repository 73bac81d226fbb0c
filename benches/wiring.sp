phovec decoder to core wiring, words {first} to {last}
.include {header}
.include {netlist}
.include {root}/spice/phovec.spice

* One quarter of the words a run, with phase_5 and phase_4 held: the four quarters run side by side. Word first + k is
* clocked at 1.6 + 1.25 k ns and set 0.1 ns after the edge that loads the word before it, which
* leaves the decoder's logic 1.15 ns of setup (0.88 ns needed at the typical Liberty corner).
* The lower phase bits count up as square waves.
* The carrier stays off. The post compares the output of every gate driver inside both vms with the
* code table, so that a swapped wire anywhere from the decoder to the drivers shows.
vsup vdd 0 {{vdd}}
vrst srst_n 0 pwl(0 0 0.10n 0 0.13n {{vdd}})
rrst srst_n rst_n 200
vload sload 0 pwl(0 0 0.10n 0 0.13n {{vdd}})
rload sload load 200
vclk sclk 0 pulse(0 {{vdd}} 1.6n 20p 20p 0.4n 1.25n)
rclk sclk clk 200

vphase_5 sphase_5 0 dc {phase_5_volts}
rphase_5 sphase_5 phase_5 200
vphase_4 sphase_4 0 dc {phase_4_volts}
rphase_4 sphase_4 phase_4 200
vphase_3 sphase_3 0 pulse(0 {{vdd}} 10.45n 20p 20p 9.98n 20n)
rphase_3 sphase_3 phase_3 200
vphase_2 sphase_2 0 pulse(0 {{vdd}} 5.45n 20p 20p 4.98n 10n)
rphase_2 sphase_2 phase_2 200
vphase_1 sphase_1 0 pulse(0 {{vdd}} 2.95n 20p 20p 2.48n 5n)
rphase_1 sphase_1 phase_1 200
vphase_0 sphase_0 0 pulse(0 {{vdd}} 1.7n 20p 20p 1.23n 2.5n)
rphase_0 sphase_0 phase_0 200

rterm_a_p rf_a_p 0 50
rterm_a_n rf_a_n 0 50
rterm_b_p rf_b_p 0 50
rterm_b_n rf_b_n 0 50

xdut rf_a_p rf_a_n rf_b_p rf_b_n clk rst_n load phase_5 phase_4 phase_3 phase_2 phase_1 phase_0 vdd 0 phovec

* Only logic levels are read here, so the looser default tolerance is enough. KLU, because the
* default sparse solver spends most of a run refactoring the matrix of the decoder at low temperature.
.option reltol=1e-3 klu

.control
save xdut.xcore.xvm_i.straight_on_5 xdut.xcore.xvm_i.straight_on_4 xdut.xcore.xvm_i.straight_on_3 xdut.xcore.xvm_i.straight_on_2 xdut.xcore.xvm_i.straight_on_1 xdut.xcore.xvm_i.straight_on_0 xdut.xcore.xvm_i.cross_on_5 xdut.xcore.xvm_i.cross_on_4 xdut.xcore.xvm_i.cross_on_3 xdut.xcore.xvm_i.cross_on_2 xdut.xcore.xvm_i.cross_on_1 xdut.xcore.xvm_i.cross_on_0 xdut.xcore.xvm_q.straight_on_5 xdut.xcore.xvm_q.straight_on_4 xdut.xcore.xvm_q.straight_on_3 xdut.xcore.xvm_q.straight_on_2 xdut.xcore.xvm_q.straight_on_1 xdut.xcore.xvm_q.straight_on_0 xdut.xcore.xvm_q.cross_on_5 xdut.xcore.xvm_q.cross_on_4 xdut.xcore.xvm_q.cross_on_3 xdut.xcore.xvm_q.cross_on_2 xdut.xcore.xvm_q.cross_on_1 xdut.xcore.xvm_q.cross_on_0
tran 20p 21.5n 0 100p
wrdata wiring.txt v(xdut.xcore.xvm_i.straight_on_5) v(xdut.xcore.xvm_i.straight_on_4) v(xdut.xcore.xvm_i.straight_on_3) v(xdut.xcore.xvm_i.straight_on_2) v(xdut.xcore.xvm_i.straight_on_1) v(xdut.xcore.xvm_i.straight_on_0) v(xdut.xcore.xvm_i.cross_on_5) v(xdut.xcore.xvm_i.cross_on_4) v(xdut.xcore.xvm_i.cross_on_3) v(xdut.xcore.xvm_i.cross_on_2) v(xdut.xcore.xvm_i.cross_on_1) v(xdut.xcore.xvm_i.cross_on_0) v(xdut.xcore.xvm_q.straight_on_5) v(xdut.xcore.xvm_q.straight_on_4) v(xdut.xcore.xvm_q.straight_on_3) v(xdut.xcore.xvm_q.straight_on_2) v(xdut.xcore.xvm_q.straight_on_1) v(xdut.xcore.xvm_q.straight_on_0) v(xdut.xcore.xvm_q.cross_on_5) v(xdut.xcore.xvm_q.cross_on_4) v(xdut.xcore.xvm_q.cross_on_3) v(xdut.xcore.xvm_q.cross_on_2) v(xdut.xcore.xvm_q.cross_on_1) v(xdut.xcore.xvm_q.cross_on_0)
.endc
.end
