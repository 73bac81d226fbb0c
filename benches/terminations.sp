vm terminations at DC
* The kit's rppd alone at the sizes of the 50 and 100 ohm terminations (w 9.2 l 1.52 in,
* w 6.1 l 2.11 out) and at the sizes of the 140 ohm ones, with postsim 1 as Magic's extraction
* writes them. Then the vm with every switch off and all four pins at the same voltage, so that
* each pin's source carries its own termination's current alone. A pin's resistance less its
* rppd is the drawn wiring in series with the termination (contacts, vias and straps to the pin
* and to vss). Every pin should read 140 ohm within 1 ohm, and the two pins of a pair should
* agree within 0.1 ohm.

.param drive=0.1

* rppd alone, old and new sizes
vin_old in_old 0 dc {drive}
xin_old in_old 0 0 rppd w=9.2u l=1.52u postsim=1 b=0 m=1
vin_new in_new 0 dc {drive}
xin_new in_new 0 0 rppd w=5.4u l=2.59u postsim=1 b=0 m=1
vout_old out_old 0 dc {drive}
xout_old out_old 0 0 rppd w=6.1u l=2.11u postsim=1 b=0 m=1
vout_new out_new 0 dc {drive}
xout_new out_new 0 0 rppd w=5.4u l=2.56u postsim=1 b=0 m=1

* drawn vm with every enable high, so every switch is off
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
echo "rppd_in_old_ohm = $&in_old"
echo "rppd_in_new_ohm = $&in_new"
echo "rppd_out_old_ohm = $&out_old"
echo "rppd_out_new_ohm = $&out_new"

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

* worst pin against 140 ohm, and worst pair difference
let target = 140
let error_max = max(abs(in_p_ohm - target), abs(in_n_ohm - target))
let error_max = max(error_max, max(abs(out_p_ohm - target), abs(out_n_ohm - target)))
let pair_max = max(abs(in_p_ohm - in_n_ohm), abs(out_p_ohm - out_n_ohm))
echo "pin_error_max_ohm = $&error_max"
echo "pair_difference_max_ohm = $&pair_max"
.endc
.end
