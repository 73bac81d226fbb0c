vm two-tone intermodulation against amplitude and overdrive
* One vm at code +63 between 50 ohm single-ended ports, tones at 27.5 and 28.5 GHz.
* Runs: tones of -15, -11 and -7 dBm available at full gate drive, then -11 dBm at 0.8 and 0.9 of it.
* The tones stay below the level where off switches start to conduct, which the model leaves out. They
* sit 3 dB under the earlier -12 to -4 dBm, because the 140 ohm terminations of the pad load the nodes
* to 37 ohm between the 50 ohm ports where the 50 ohm ones loaded them to 25 ohm.

vgate vg 0 {vdd}
vamp amp 0 dc 0.2521
bdrive drive 0 v = v(amp) * (sin(2 * pi * 27.5e9 * time) + sin(2 * pi * 28.5e9 * time))
bsource_p source_p 0 v = 0.5 * v(drive)
bsource_n source_n 0 v = -0.5 * v(drive)
rsource_p source_p in_p 50
rsource_n source_n in_n 50
rload_p out_p 0 50
rload_n out_n 0 50

* straight pairs on, crossed pairs off
von son 0 0
voff soff 0 {vdd}
rs5 son s5 1k
rs4 son s4 1k
rs3 son s3 1k
rs2 son s2 1k
rs1 son s1 1k
rs0 son s0 1k
rc5 soff c5 1k
rc4 soff c4 1k
rc3 soff c3 1k
rc2 soff c2 1k
rc1 soff c1 1k
rc0 soff c0 1k
xdut in_p in_n out_p out_n s5 s4 s3 s2 s1 s0 c5 c4 c3 c2 c1 c0 vg 0 vm

* threshold devices: 1 um at 100 nA a square, and one 0.3 um finger of a switch for the Ron sweep
vgth gth 0 0
vds dth 0 0.05
xmth dth gth 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vdron dron 0 0.01
xmron dron gth 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* KLU, because Sparse 1.3 spends most of each solve ordering the RC view of the vm
.option klu

.control
shell rm -f im3_*.txt
let vsupply = @vgate[dc]

* gate sweep of both threshold devices
dc vgth 0 1.32 2m
wrdata im3_threshold_50mv.txt -i(vds)
wrdata im3_threshold_10mv.txt -i(vdron)

save drive out_p out_n

alter vamp dc = 0.1591
tran 0.5p 2.5n 0 1p
wrdata im3_amplitude_15.txt v(drive) v(out_p) v(out_n)
alter vamp dc = 0.2521
tran 0.5p 2.5n 0 1p
wrdata im3_amplitude_11.txt v(drive) v(out_p) v(out_n)
alter vamp dc = 0.3995
tran 0.5p 2.5n 0 1p
wrdata im3_amplitude_7.txt v(drive) v(out_p) v(out_n)

alter vamp dc = 0.2521
let gate = 0.9 * vsupply
alter vgate dc = gate
alter voff dc = gate
tran 0.5p 2.5n 0 1p
wrdata im3_overdrive_90.txt v(drive) v(out_p) v(out_n)
let gate = 0.8 * vsupply
alter vgate dc = gate
alter voff dc = gate
tran 0.5p 2.5n 0 1p
wrdata im3_overdrive_80.txt v(drive) v(out_p) v(out_n)
.endc
.end
