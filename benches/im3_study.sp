vm switch intermodulation, one mechanism at a time
* The straight half of the vm at code +63 between the im3 bench's 50 ohm ports, with the crossed pairs off.
* Each bit is the vm's own quad: switch width, gate rhigh, gate-wire estimate and driver. Parameters scale one
* mechanism each, and the study driver sets them and the gate level on .param lines ahead of this body.

* frequency scales the tones and the time axis together
.param share=1 amp=0.3561 frequency=1 external=1 wire=1 rgate=1 ground=1e-18 width=1 length=1

* bit quad as drawn in the vm schematic, with the gate-wire estimate and gate resistor scaled
.subckt quad in_p in_n out_p out_n straight_n cross_n vdd vss w=0.3u ng=1 rl=14.4u cw=0.4f wp=0.2u ngp=1 wn=0.15u ngn=1
xdsp straight_on straight_n vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp} m=1
xdsn straight_on straight_n vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn} m=1
xdcp cross_on cross_n vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp} m=1
xdcn cross_on cross_n vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn} m=1
xrgsp straight_on gate_sp vss rhigh w=0.5e-6 l={rl * rgate} m=1 b=0
xrgsn straight_on gate_sn vss rhigh w=0.5e-6 l={rl * rgate} m=1 b=0
xrgcp cross_on gate_cp vss rhigh w=0.5e-6 l={rl * rgate} m=1 b=0
xrgcn cross_on gate_cn vss rhigh w=0.5e-6 l={rl * rgate} m=1 b=0
xcgsp gate_sp vss cparasitic C={cw * wire + 1e-21}
xcgsn gate_sn vss cparasitic C={cw * wire + 1e-21}
xcgcp gate_cp vss cparasitic C={cw * wire + 1e-21}
xcgcn gate_cn vss cparasitic C={cw * wire + 1e-21}
* an ideal capacitor holds the on gates at AC ground when the study asks for the model's fixed gate
cgsp gate_sp vss {ground}
cgsn gate_sn vss {ground}
xmsp in_p gate_sp out_p vss sg13_lv_nmos w={w * width} l={0.13u * length} ng={ng} m=1
xmsn in_n gate_sn out_n vss sg13_lv_nmos w={w * width} l={0.13u * length} ng={ng} m=1
xmcp out_n gate_cp in_p vss sg13_lv_nmos w={w * width} l={0.13u * length} ng={ng} m=1
xmcn out_p gate_cn in_n vss sg13_lv_nmos w={w * width} l={0.13u * length} ng={ng} m=1
.ends

* tones and the external network, scaled together by external
vgate vg 0 {share * vdd}
vfrequency tone_scale 0 {frequency}
rfrequency tone_scale 0 1k
bdrive drive 0 v = {amp} * (sin(2 * pi * 27.5e9 * {frequency} * time) + sin(2 * pi * 28.5e9 * {frequency} * time))
bsource_p source_p 0 v = 0.5 * v(drive)
bsource_n source_n 0 v = -0.5 * v(drive)
rsource_p source_p in_p {50 * external}
rsource_n source_n in_n {50 * external}
rload_p out_p 0 {50 * external}
rload_n out_n 0 {50 * external}
xrtip in_p 0 0 rppd w={5.4e-6 / external} l=2.59e-6 m=1 b=0
xrtin in_n 0 0 rppd w={5.4e-6 / external} l=2.59e-6 m=1 b=0
xrtop out_p 0 0 rppd w={5.4e-6 / external} l=2.56e-6 m=1 b=0
xrton out_n 0 0 rppd w={5.4e-6 / external} l=2.56e-6 m=1 b=0
xcwip in_p 0 cparasitic C=8f
xcwin in_n 0 cparasitic C=8f
xcwop out_p 0 cparasitic C=8f
xcwon out_n 0 cparasitic C=8f

* straight pairs on, crossed pairs off
von son 0 0
voff soff vg 0
xbit5 in_p in_n out_p out_n son soff vg 0 quad w=9.6u ng=32 rl=1.7u cw=6f wp=6.4u ngp=4 wn=2.4u ngn=2
xbit4 in_p in_n out_p out_n son soff vg 0 quad w=4.8u ng=16 rl=3.5u cw=6f wp=3.2u ngp=2 wn=1.2u ngn=1
xbit3 in_p in_n out_p out_n son soff vg 0 quad w=2.4u ng=8 rl=7.2u cw=3f wp=1.6u ngp=1 wn=0.6u ngn=1
xbit2 in_p in_n out_p out_n son soff vg 0 quad w=1.2u ng=4 rl=14.4u cw=1.5f wp=0.8u ngp=1 wn=0.3u ngn=1
xbit1 in_p in_n out_p out_n son soff vg 0 quad w=0.6u ng=2 rl=14.4u cw=0.8f wp=0.4u ngp=1 wn=0.15u ngn=1
xbit0 in_p in_n out_p out_n son soff vg 0 quad w=0.3u ng=1 rl=14.4u cw=0.4f wp=0.2u ngp=1 wn=0.15u ngn=1

* replica of the straight switches at 10 mV for the full-scale Ron
vron ron_d 0 0.01
xron5 ron_d vg 0 0 sg13_lv_nmos w={9.6u * width} l={0.13u * length} ng=32 m=1
xron4 ron_d vg 0 0 sg13_lv_nmos w={4.8u * width} l={0.13u * length} ng=16 m=1
xron3 ron_d vg 0 0 sg13_lv_nmos w={2.4u * width} l={0.13u * length} ng=8 m=1
xron2 ron_d vg 0 0 sg13_lv_nmos w={1.2u * width} l={0.13u * length} ng=4 m=1
xron1 ron_d vg 0 0 sg13_lv_nmos w={0.6u * width} l={0.13u * length} ng=2 m=1
xron0 ron_d vg 0 0 sg13_lv_nmos w={0.3u * width} l={0.13u * length} ng=1 m=1

* one finger of a switch for the extrapolated threshold
vthd thd 0 0.01
vthg thg 0 0
xmth thd thg 0 0 sg13_lv_nmos w={0.3u * width} l={0.13u * length} ng=1 m=1

.control
dc vthg 0 1.32 2m
wrdata im3_threshold_10mv.txt -i(vthd)
op
let ron = -0.01 / i(vron)
print ron
let step = 0.5e-12 / v(tone_scale)
let stop = 2.5e-9 / v(tone_scale)
let largest = 1e-12 / v(tone_scale)
save drive out_p out_n in_p xbit5.gate_sp
tran $&step $&stop 0 $&largest
wrdata im3_study.txt v(drive) v(out_p) v(out_n) v(in_p) v(xbit5.gate_sp)
.endc
.end
