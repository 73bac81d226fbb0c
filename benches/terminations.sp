vm terminations at DC
* The kit's rppd alone, postsim 0 as in the schematic, at the sizes that the vm used before its
* terminations were widened for their current (w 6 l 0.9 in, w 3 l 0.9 out) and at today's sizes,
* which must agree within 0.5%. Then the vm with every switch off and all four pins at the same
* voltage, so that each pin's source carries its own termination's current alone. The pin's
* resistance less today's rppd is the wiring in series with the termination (contacts, vias and
* straps to the pin and to vss), less the part of the head resistance that postsim takes off.

.param drive=0.1

vin_old in_old 0 dc {drive}
xin_old in_old 0 0 rppd w=6u l=0.9u postsim=0 b=0 m=1
vin_new in_new 0 dc {drive}
xin_new in_new 0 0 rppd w=9.2u l=1.52u postsim=0 b=0 m=1
vout_old out_old 0 dc {drive}
xout_old out_old 0 0 rppd w=3u l=0.9u postsim=0 b=0 m=1
vout_new out_new 0 dc {drive}
xout_new out_new 0 0 rppd w=6.1u l=2.11u postsim=0 b=0 m=1

* every enable high, so every switch is off
vsup vdd 0 {vdd}
vin_p in_p 0 dc {drive}
vin_n in_n 0 dc {drive}
vout_p out_p 0 dc {drive}
vout_n out_n 0 dc {drive}
xdut in_p in_n out_p out_n vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 vm

.control
op
let drive = @vin_old[dc]
let in_old = -drive / i(vin_old)
let in_new = -drive / i(vin_new)
let out_old = -drive / i(vout_old)
let out_new = -drive / i(vout_new)
let in_change = 100 * (in_new / in_old - 1)
let out_change = 100 * (out_new / out_old - 1)
echo "rppd_in_old_ohm = $&in_old"
echo "rppd_in_new_ohm = $&in_new"
echo "rppd_in_change_percent = $&in_change"
echo "rppd_out_old_ohm = $&out_old"
echo "rppd_out_new_ohm = $&out_new"
echo "rppd_out_change_percent = $&out_change"

* each pin to vss, and the series wiring
let in_p_ohm = -drive / i(vin_p)
let in_p_series = in_p_ohm - in_new
echo "in_p_ohm = $&in_p_ohm"
echo "in_p_series_ohm = $&in_p_series"
let in_n_ohm = -drive / i(vin_n)
let in_n_series = in_n_ohm - in_new
echo "in_n_ohm = $&in_n_ohm"
echo "in_n_series_ohm = $&in_n_series"
let out_p_ohm = -drive / i(vout_p)
let out_p_series = out_p_ohm - out_new
echo "out_p_ohm = $&out_p_ohm"
echo "out_p_series_ohm = $&out_p_series"
let out_n_ohm = -drive / i(vout_n)
let out_n_series = out_n_ohm - out_new
echo "out_n_ohm = $&out_n_ohm"
echo "out_n_series_ohm = $&out_n_series"
.endc
.end
