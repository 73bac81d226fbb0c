vm signed codes at 28 GHz
* The vm sits between the impedances that it sees in the core at 28 GHz, one network a side.
* make vm-ports (benches/vmports.sp at tt) gave them with the Q vm at full scale, on the extracted
* vm with its 140 ohm terminations and the hybrid, combiner and matching sections fitted to it:
* 44.02 + j21.27 ohm at the input and 36.32 + j28.35 ohm at the output, a side, the same in
* differential and common mode within 0.3 ohm. Q at -63 moves them by under 0.02 ohm.

* source, 1 V differential
vsource_p source_p 0 dc 0 ac 0.5
vsource_n source_n 0 dc 0 ac 0.5 180
rsource_p source_p ls_p 44.02
lsource_p ls_p in_p 120.9p
rsource_n source_n ls_n 44.02
lsource_n ls_n in_n 120.9p

* load
rload_p out_p ll_p 36.32
lload_p ll_p 0 161.2p
rload_n out_n ll_n 36.32
lload_n ll_n 0 161.2p

* enables through 1 kohm, active low
vsup vdd 0 {vdd}
ve_straight_n_5 se_straight_n_5 0 dc {vdd}
re_straight_n_5 se_straight_n_5 straight_n_5 1k
ve_straight_n_4 se_straight_n_4 0 dc {vdd}
re_straight_n_4 se_straight_n_4 straight_n_4 1k
ve_straight_n_3 se_straight_n_3 0 dc {vdd}
re_straight_n_3 se_straight_n_3 straight_n_3 1k
ve_straight_n_2 se_straight_n_2 0 dc {vdd}
re_straight_n_2 se_straight_n_2 straight_n_2 1k
ve_straight_n_1 se_straight_n_1 0 dc {vdd}
re_straight_n_1 se_straight_n_1 straight_n_1 1k
ve_straight_n_0 se_straight_n_0 0 dc {vdd}
re_straight_n_0 se_straight_n_0 straight_n_0 1k
ve_cross_n_5 se_cross_n_5 0 dc {vdd}
re_cross_n_5 se_cross_n_5 cross_n_5 1k
ve_cross_n_4 se_cross_n_4 0 dc {vdd}
re_cross_n_4 se_cross_n_4 cross_n_4 1k
ve_cross_n_3 se_cross_n_3 0 dc {vdd}
re_cross_n_3 se_cross_n_3 cross_n_3 1k
ve_cross_n_2 se_cross_n_2 0 dc {vdd}
re_cross_n_2 se_cross_n_2 cross_n_2 1k
ve_cross_n_1 se_cross_n_1 0 dc {vdd}
re_cross_n_1 se_cross_n_1 cross_n_1 1k
ve_cross_n_0 se_cross_n_0 0 dc {vdd}
re_cross_n_0 se_cross_n_0 cross_n_0 1k

xdut in_p in_n out_p out_n
+ straight_n_5 straight_n_4 straight_n_3 straight_n_2 straight_n_1 straight_n_0
+ cross_n_5 cross_n_4 cross_n_3 cross_n_2 cross_n_1 cross_n_0
+ vdd 0 vm

* KLU, because Sparse 1.3 spends most of each operating point ordering Magic's RC netlist
.option klu

.control
shell rm -f vmcodes.txt
set appendwrite
let vsupply = @vsup[dc]
let code = -63
while code < 64
  * set the enables of the sign and magnitude
  let negative = code lt 0
  let magnitude = abs(code)
  foreach bit 5 4 3 2 1 0
    let on = floor(magnitude / 2^$bit) - 2 * floor(magnitude / 2^($bit + 1))
    let straight_level = vsupply * (1 - on * (1 - negative))
    let cross_level = vsupply * (1 - on * negative)
    alter ve_straight_n_{$bit} dc = straight_level
    alter ve_cross_n_{$bit} dc = cross_level
  end

  ac lin 1 28e9 28e9
  let transfer = (v(out_p) - v(out_n)) / (v(source_p) - v(source_n))
  let code_column = code + 0 * transfer
  wrdata vmcodes.txt transfer code_column
  let code = code + 1
end
.endc
.end
