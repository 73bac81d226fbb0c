square-law switch in the vm's place, for the IM3 study
* The Ron-modulation model's own switch, i = beta (Vov - v_channel) v_switch, so that Ron = 1 / (beta Vov), in the
* external network of the vm straight half. The study driver sets beta, the overdrive and the external scale.

.param amp=0.3561 external=1 overdrive=0.6 beta=0.04 frequency=1

* tones and the external network, as in the transistor study deck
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

* switch junctions and overlaps at code +63, 26 fF a node, as linear capacitors
cnip in_p 0 26f
cnin in_n 0 26f
cnop out_p 0 26f
cnon out_n 0 26f

* square-law switches, the gate held at AC ground
bswitch_p in_p out_p i = {beta} * ({overdrive} - (v(in_p) + v(out_p)) / 2) * (v(in_p) - v(out_p))
bswitch_n in_n out_n i = {beta} * ({overdrive} - (v(in_n) + v(out_n)) / 2) * (v(in_n) - v(out_n))
rgate gate 0 1k

* Ron of the model for the driver's record
vron ron_value 0 {1 / (beta * overdrive)}
rron ron_value 0 1k

.control
op
let ron = v(ron_value)
print ron
let step = 0.5e-12 / v(tone_scale)
let stop = 2.5e-9 / v(tone_scale)
let largest = 1e-12 / v(tone_scale)
save drive out_p out_n in_p gate
tran $&step $&stop 0 $&largest
wrdata im3_study.txt v(drive) v(out_p) v(out_n) v(in_p) v(gate)
.endc
.end
