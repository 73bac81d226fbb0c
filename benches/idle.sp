phovec static supply current
.include ../spice/phovec.spice

* Reset at time zero so that no flip-flop starts undetermined, load word 22, then stop the clock.
vsup vdd 0 {vdd}
vrst srst_n 0 pwl(0 0 0.10n 0 0.13n {vdd})
rrst srst_n rst_n 200
vload sload 0 pwl(0 0 0.10n 0 0.13n {vdd} 2.5n {vdd} 2.53n 0)
rload sload load 200
vclk sclk 0 pwl(0 0 2.0n 0 2.02n {vdd} 2.3n {vdd} 2.32n 0)
rclk sclk clk 200
vphase_5 phase_5 0 0
vphase_4 sphase_4 0 {vdd}
rphase_4 sphase_4 phase_4 200
vphase_3 phase_3 0 0
vphase_2 sphase_2 0 {vdd}
rphase_2 sphase_2 phase_2 200
vphase_1 sphase_1 0 {vdd}
rphase_1 sphase_1 phase_1 200
vphase_0 phase_0 0 0

rterm_a_p rf_a_p 0 50
rterm_a_n rf_a_n 0 50
rterm_b_p rf_b_p 0 50
rterm_b_n rf_b_n 0 50

xdut rf_a_p rf_a_n rf_b_p rf_b_n clk rst_n load phase_5 phase_4 phase_3 phase_2 phase_1 phase_0 vdd 0 phovec

* KLU, because the default sparse solver spends most of a run refactoring the decoder's matrix at
* low temperature.
.option klu
.tran 0.1n 40n
.meas tran supply_amps avg i(vsup) from=30n to=40n
.meas tran idd_na param='-supply_amps * 1e9'
.end
