v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Vector modulator, X-quad switches} -700 -1240 0 0 0.5 0.5 {}
C {iopin.sym} -640 -1100 0 0 {name=p1 lab=in_p}
C {iopin.sym} -640 -1060 0 0 {name=p2 lab=in_n}
C {iopin.sym} -640 -1020 0 0 {name=p3 lab=out_p}
C {iopin.sym} -640 -980 0 0 {name=p4 lab=out_n}
C {ipin.sym} -640 -940 0 0 {name=p5 lab=straight_n[5:0]}
C {ipin.sym} -640 -900 0 0 {name=p6 lab=cross_n[5:0]}
C {iopin.sym} -640 -860 0 0 {name=p7 lab=vdd}
C {iopin.sym} -640 -820 0 0 {name=p8 lab=vss}
C {sg13g2_pr/rppd.sym} -620 -520 0 0 {name=RT1
w=5.4e-6
l=2.59e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N -620 -550 -620 -570 {lab=in_p}
C {lab_pin.sym} -620 -570 3 0 {name=l11 sig_type=std_logic lab=in_p}
N -620 -490 -620 -470 {lab=vss}
C {lab_pin.sym} -620 -470 1 0 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -500 -520 0 0 {name=RT2
w=5.4e-6
l=2.59e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N -500 -550 -500 -570 {lab=in_n}
C {lab_pin.sym} -500 -570 3 0 {name=l21 sig_type=std_logic lab=in_n}
N -500 -490 -500 -470 {lab=vss}
C {lab_pin.sym} -500 -470 1 0 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -380 -520 0 0 {name=RT3
w=5.4e-6
l=2.56e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N -380 -550 -380 -570 {lab=out_p}
C {lab_pin.sym} -380 -570 3 0 {name=l31 sig_type=std_logic lab=out_p}
N -380 -490 -380 -470 {lab=vss}
C {lab_pin.sym} -380 -470 1 0 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -260 -520 0 0 {name=RT4
w=5.4e-6
l=2.56e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N -260 -550 -260 -570 {lab=out_n}
C {lab_pin.sym} -260 -570 3 0 {name=l41 sig_type=std_logic lab=out_n}
N -260 -490 -260 -470 {lab=vss}
C {lab_pin.sym} -260 -470 1 0 {name=l43 sig_type=std_logic lab=vss}
T {140 ohm a pin with its wiring: 50 ohm pi pad} -660 -640 0 0 0.2 0.2 {}
T {w 5.4: 16 head contacts for 4.5 mA RMS} -660 -620 0 0 0.2 0.2 {}
T {RF and gate wire loads come from the extracted layout} -660 -160 0 0 0.2 0.2 {}
T {bit 5} 20 -1240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -1100 0 0 {name=MDS5P
l=0.13u
w=6.4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 100 -1100 80 -1100 {lab=straight_n[5]}
C {lab_pin.sym} 80 -1100 0 0 {name=l56 sig_type=std_logic lab=straight_n[5]}
N 140 -1070 160 -1070 {lab=straight_on_5}
C {lab_pin.sym} 160 -1070 0 1 {name=l58 sig_type=std_logic lab=straight_on_5}
N 140 -1130 160 -1130 {lab=vdd}
C {lab_pin.sym} 160 -1130 0 1 {name=l60 sig_type=std_logic lab=vdd}
N 140 -1100 160 -1100 {lab=vdd}
C {lab_pin.sym} 160 -1100 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -980 0 0 {name=MDS5N
l=0.13u
w=2.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 100 -980 80 -980 {lab=straight_n[5]}
C {lab_pin.sym} 80 -980 0 0 {name=l65 sig_type=std_logic lab=straight_n[5]}
N 140 -1010 160 -1010 {lab=straight_on_5}
C {lab_pin.sym} 160 -1010 0 1 {name=l67 sig_type=std_logic lab=straight_on_5}
N 140 -950 160 -950 {lab=vss}
C {lab_pin.sym} 160 -950 0 1 {name=l69 sig_type=std_logic lab=vss}
N 140 -980 160 -980 {lab=vss}
C {lab_pin.sym} 160 -980 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -1100 0 0 {name=MDC5P
l=0.13u
w=6.4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 460 -1100 440 -1100 {lab=cross_n[5]}
C {lab_pin.sym} 440 -1100 0 0 {name=l74 sig_type=std_logic lab=cross_n[5]}
N 500 -1070 520 -1070 {lab=cross_on_5}
C {lab_pin.sym} 520 -1070 0 1 {name=l76 sig_type=std_logic lab=cross_on_5}
N 500 -1130 520 -1130 {lab=vdd}
C {lab_pin.sym} 520 -1130 0 1 {name=l78 sig_type=std_logic lab=vdd}
N 500 -1100 520 -1100 {lab=vdd}
C {lab_pin.sym} 520 -1100 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -980 0 0 {name=MDC5N
l=0.13u
w=2.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 460 -980 440 -980 {lab=cross_n[5]}
C {lab_pin.sym} 440 -980 0 0 {name=l83 sig_type=std_logic lab=cross_n[5]}
N 500 -1010 520 -1010 {lab=cross_on_5}
C {lab_pin.sym} 520 -1010 0 1 {name=l85 sig_type=std_logic lab=cross_on_5}
N 500 -950 520 -950 {lab=vss}
C {lab_pin.sym} 520 -950 0 1 {name=l87 sig_type=std_logic lab=vss}
N 500 -980 520 -980 {lab=vss}
C {lab_pin.sym} 520 -980 0 1 {name=l89 sig_type=std_logic lab=vss}
T {Rout about 5% of gate R} 20 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 60 -760 0 0 {name=RGSP5
w=0.5e-6
l=1.7e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 60 -790 60 -810 {lab=straight_on_5}
C {lab_pin.sym} 60 -810 3 0 {name=l93 sig_type=std_logic lab=straight_on_5}
N 60 -730 60 -710 {lab=straight_gate_p5}
C {lab_pin.sym} 60 -710 1 0 {name=l95 sig_type=std_logic lab=straight_gate_p5}
C {sg13g2_pr/rhigh.sym} 220 -760 0 0 {name=RGSN5
w=0.5e-6
l=1.7e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 220 -790 220 -810 {lab=straight_on_5}
C {lab_pin.sym} 220 -810 3 0 {name=l103 sig_type=std_logic lab=straight_on_5}
N 220 -730 220 -710 {lab=straight_gate_n5}
C {lab_pin.sym} 220 -710 1 0 {name=l105 sig_type=std_logic lab=straight_gate_n5}
C {sg13g2_pr/rhigh.sym} 420 -760 0 0 {name=RGCP5
w=0.5e-6
l=1.7e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 420 -790 420 -810 {lab=cross_on_5}
C {lab_pin.sym} 420 -810 3 0 {name=l113 sig_type=std_logic lab=cross_on_5}
N 420 -730 420 -710 {lab=cross_gate_p5}
C {lab_pin.sym} 420 -710 1 0 {name=l115 sig_type=std_logic lab=cross_gate_p5}
C {sg13g2_pr/rhigh.sym} 580 -760 0 0 {name=RGCN5
w=0.5e-6
l=1.7e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 580 -790 580 -810 {lab=cross_on_5}
C {lab_pin.sym} 580 -810 3 0 {name=l123 sig_type=std_logic lab=cross_on_5}
N 580 -730 580 -710 {lab=cross_gate_n5}
C {lab_pin.sym} 580 -710 1 0 {name=l125 sig_type=std_logic lab=cross_gate_n5}
T {5.8 k: over 10 Xc of the on gate at 26 GHz, ff_hot} 20 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -340 0 0 {name=MSSP5
l=0.13u
w=9.6u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 100 -340 80 -340 {lab=straight_gate_p5}
C {lab_pin.sym} 80 -340 0 0 {name=l135 sig_type=std_logic lab=straight_gate_p5}
N 140 -370 160 -370 {lab=in_p}
C {lab_pin.sym} 160 -370 0 1 {name=l137 sig_type=std_logic lab=in_p}
N 140 -310 160 -310 {lab=out_p}
C {lab_pin.sym} 160 -310 0 1 {name=l139 sig_type=std_logic lab=out_p}
N 140 -340 160 -340 {lab=vss}
C {lab_pin.sym} 160 -340 0 1 {name=l141 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -160 0 0 {name=MSSN5
l=0.13u
w=9.6u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 100 -160 80 -160 {lab=straight_gate_n5}
C {lab_pin.sym} 80 -160 0 0 {name=l144 sig_type=std_logic lab=straight_gate_n5}
N 140 -190 160 -190 {lab=in_n}
C {lab_pin.sym} 160 -190 0 1 {name=l146 sig_type=std_logic lab=in_n}
N 140 -130 160 -130 {lab=out_n}
C {lab_pin.sym} 160 -130 0 1 {name=l148 sig_type=std_logic lab=out_n}
N 140 -160 160 -160 {lab=vss}
C {lab_pin.sym} 160 -160 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -340 0 0 {name=MSCP5
l=0.13u
w=9.6u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 460 -340 440 -340 {lab=cross_gate_p5}
C {lab_pin.sym} 440 -340 0 0 {name=l153 sig_type=std_logic lab=cross_gate_p5}
N 500 -370 520 -370 {lab=out_n}
C {lab_pin.sym} 520 -370 0 1 {name=l155 sig_type=std_logic lab=out_n}
N 500 -310 520 -310 {lab=in_p}
C {lab_pin.sym} 520 -310 0 1 {name=l157 sig_type=std_logic lab=in_p}
N 500 -340 520 -340 {lab=vss}
C {lab_pin.sym} 520 -340 0 1 {name=l159 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -160 0 0 {name=MSCN5
l=0.13u
w=9.6u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 460 -160 440 -160 {lab=cross_gate_n5}
C {lab_pin.sym} 440 -160 0 0 {name=l162 sig_type=std_logic lab=cross_gate_n5}
N 500 -190 520 -190 {lab=out_p}
C {lab_pin.sym} 520 -190 0 1 {name=l164 sig_type=std_logic lab=out_p}
N 500 -130 520 -130 {lab=in_n}
C {lab_pin.sym} 520 -130 0 1 {name=l166 sig_type=std_logic lab=in_n}
N 500 -160 520 -160 {lab=vss}
C {lab_pin.sym} 520 -160 0 1 {name=l168 sig_type=std_logic lab=vss}
T {32 units of 0.3 um: node cap and S22} 20 -100 0 0 0.2 0.2 {}
T {drains alternate so every RF node sees} 20 -80 0 0 0.2 0.2 {}
T {one drain and one source of each bit} 20 -60 0 0 0.2 0.2 {}
T {bit 4} 780 -1240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -1100 0 0 {name=MDS4P
l=0.13u
w=3.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 860 -1100 840 -1100 {lab=straight_n[4]}
C {lab_pin.sym} 840 -1100 0 0 {name=l175 sig_type=std_logic lab=straight_n[4]}
N 900 -1070 920 -1070 {lab=straight_on_4}
C {lab_pin.sym} 920 -1070 0 1 {name=l177 sig_type=std_logic lab=straight_on_4}
N 900 -1130 920 -1130 {lab=vdd}
C {lab_pin.sym} 920 -1130 0 1 {name=l179 sig_type=std_logic lab=vdd}
N 900 -1100 920 -1100 {lab=vdd}
C {lab_pin.sym} 920 -1100 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -980 0 0 {name=MDS4N
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 860 -980 840 -980 {lab=straight_n[4]}
C {lab_pin.sym} 840 -980 0 0 {name=l184 sig_type=std_logic lab=straight_n[4]}
N 900 -1010 920 -1010 {lab=straight_on_4}
C {lab_pin.sym} 920 -1010 0 1 {name=l186 sig_type=std_logic lab=straight_on_4}
N 900 -950 920 -950 {lab=vss}
C {lab_pin.sym} 920 -950 0 1 {name=l188 sig_type=std_logic lab=vss}
N 900 -980 920 -980 {lab=vss}
C {lab_pin.sym} 920 -980 0 1 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -1100 0 0 {name=MDC4P
l=0.13u
w=3.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 -1100 1200 -1100 {lab=cross_n[4]}
C {lab_pin.sym} 1200 -1100 0 0 {name=l193 sig_type=std_logic lab=cross_n[4]}
N 1260 -1070 1280 -1070 {lab=cross_on_4}
C {lab_pin.sym} 1280 -1070 0 1 {name=l195 sig_type=std_logic lab=cross_on_4}
N 1260 -1130 1280 -1130 {lab=vdd}
C {lab_pin.sym} 1280 -1130 0 1 {name=l197 sig_type=std_logic lab=vdd}
N 1260 -1100 1280 -1100 {lab=vdd}
C {lab_pin.sym} 1280 -1100 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -980 0 0 {name=MDC4N
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 -980 1200 -980 {lab=cross_n[4]}
C {lab_pin.sym} 1200 -980 0 0 {name=l202 sig_type=std_logic lab=cross_n[4]}
N 1260 -1010 1280 -1010 {lab=cross_on_4}
C {lab_pin.sym} 1280 -1010 0 1 {name=l204 sig_type=std_logic lab=cross_on_4}
N 1260 -950 1280 -950 {lab=vss}
C {lab_pin.sym} 1280 -950 0 1 {name=l206 sig_type=std_logic lab=vss}
N 1260 -980 1280 -980 {lab=vss}
C {lab_pin.sym} 1280 -980 0 1 {name=l208 sig_type=std_logic lab=vss}
T {Rout about 5% of gate R} 780 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 820 -760 0 0 {name=RGSP4
w=0.5e-6
l=3.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 820 -790 820 -810 {lab=straight_on_4}
C {lab_pin.sym} 820 -810 3 0 {name=l212 sig_type=std_logic lab=straight_on_4}
N 820 -730 820 -710 {lab=straight_gate_p4}
C {lab_pin.sym} 820 -710 1 0 {name=l214 sig_type=std_logic lab=straight_gate_p4}
C {sg13g2_pr/rhigh.sym} 980 -760 0 0 {name=RGSN4
w=0.5e-6
l=3.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 980 -790 980 -810 {lab=straight_on_4}
C {lab_pin.sym} 980 -810 3 0 {name=l222 sig_type=std_logic lab=straight_on_4}
N 980 -730 980 -710 {lab=straight_gate_n4}
C {lab_pin.sym} 980 -710 1 0 {name=l224 sig_type=std_logic lab=straight_gate_n4}
C {sg13g2_pr/rhigh.sym} 1180 -760 0 0 {name=RGCP4
w=0.5e-6
l=3.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 1180 -790 1180 -810 {lab=cross_on_4}
C {lab_pin.sym} 1180 -810 3 0 {name=l232 sig_type=std_logic lab=cross_on_4}
N 1180 -730 1180 -710 {lab=cross_gate_p4}
C {lab_pin.sym} 1180 -710 1 0 {name=l234 sig_type=std_logic lab=cross_gate_p4}
C {sg13g2_pr/rhigh.sym} 1340 -760 0 0 {name=RGCN4
w=0.5e-6
l=3.5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 1340 -790 1340 -810 {lab=cross_on_4}
C {lab_pin.sym} 1340 -810 3 0 {name=l242 sig_type=std_logic lab=cross_on_4}
N 1340 -730 1340 -710 {lab=cross_gate_n4}
C {lab_pin.sym} 1340 -710 1 0 {name=l244 sig_type=std_logic lab=cross_gate_n4}
T {11.7 k: over 10 Xc of the on gate at 26 GHz, ff_hot} 780 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -340 0 0 {name=MSSP4
l=0.13u
w=4.8u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 860 -340 840 -340 {lab=straight_gate_p4}
C {lab_pin.sym} 840 -340 0 0 {name=l254 sig_type=std_logic lab=straight_gate_p4}
N 900 -370 920 -370 {lab=in_p}
C {lab_pin.sym} 920 -370 0 1 {name=l256 sig_type=std_logic lab=in_p}
N 900 -310 920 -310 {lab=out_p}
C {lab_pin.sym} 920 -310 0 1 {name=l258 sig_type=std_logic lab=out_p}
N 900 -340 920 -340 {lab=vss}
C {lab_pin.sym} 920 -340 0 1 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -160 0 0 {name=MSSN4
l=0.13u
w=4.8u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 860 -160 840 -160 {lab=straight_gate_n4}
C {lab_pin.sym} 840 -160 0 0 {name=l263 sig_type=std_logic lab=straight_gate_n4}
N 900 -190 920 -190 {lab=in_n}
C {lab_pin.sym} 920 -190 0 1 {name=l265 sig_type=std_logic lab=in_n}
N 900 -130 920 -130 {lab=out_n}
C {lab_pin.sym} 920 -130 0 1 {name=l267 sig_type=std_logic lab=out_n}
N 900 -160 920 -160 {lab=vss}
C {lab_pin.sym} 920 -160 0 1 {name=l269 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -340 0 0 {name=MSCP4
l=0.13u
w=4.8u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 -340 1200 -340 {lab=cross_gate_p4}
C {lab_pin.sym} 1200 -340 0 0 {name=l272 sig_type=std_logic lab=cross_gate_p4}
N 1260 -370 1280 -370 {lab=out_n}
C {lab_pin.sym} 1280 -370 0 1 {name=l274 sig_type=std_logic lab=out_n}
N 1260 -310 1280 -310 {lab=in_p}
C {lab_pin.sym} 1280 -310 0 1 {name=l276 sig_type=std_logic lab=in_p}
N 1260 -340 1280 -340 {lab=vss}
C {lab_pin.sym} 1280 -340 0 1 {name=l278 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -160 0 0 {name=MSCN4
l=0.13u
w=4.8u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 -160 1200 -160 {lab=cross_gate_n4}
C {lab_pin.sym} 1200 -160 0 0 {name=l281 sig_type=std_logic lab=cross_gate_n4}
N 1260 -190 1280 -190 {lab=out_p}
C {lab_pin.sym} 1280 -190 0 1 {name=l283 sig_type=std_logic lab=out_p}
N 1260 -130 1280 -130 {lab=in_n}
C {lab_pin.sym} 1280 -130 0 1 {name=l285 sig_type=std_logic lab=in_n}
N 1260 -160 1280 -160 {lab=vss}
C {lab_pin.sym} 1280 -160 0 1 {name=l287 sig_type=std_logic lab=vss}
T {16 units of 0.3 um: node cap and S22} 780 -100 0 0 0.2 0.2 {}
T {bit 3} 1540 -1240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -1100 0 0 {name=MDS3P
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1620 -1100 1600 -1100 {lab=straight_n[3]}
C {lab_pin.sym} 1600 -1100 0 0 {name=l292 sig_type=std_logic lab=straight_n[3]}
N 1660 -1070 1680 -1070 {lab=straight_on_3}
C {lab_pin.sym} 1680 -1070 0 1 {name=l294 sig_type=std_logic lab=straight_on_3}
N 1660 -1130 1680 -1130 {lab=vdd}
C {lab_pin.sym} 1680 -1130 0 1 {name=l296 sig_type=std_logic lab=vdd}
N 1660 -1100 1680 -1100 {lab=vdd}
C {lab_pin.sym} 1680 -1100 0 1 {name=l298 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -980 0 0 {name=MDS3N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1620 -980 1600 -980 {lab=straight_n[3]}
C {lab_pin.sym} 1600 -980 0 0 {name=l301 sig_type=std_logic lab=straight_n[3]}
N 1660 -1010 1680 -1010 {lab=straight_on_3}
C {lab_pin.sym} 1680 -1010 0 1 {name=l303 sig_type=std_logic lab=straight_on_3}
N 1660 -950 1680 -950 {lab=vss}
C {lab_pin.sym} 1680 -950 0 1 {name=l305 sig_type=std_logic lab=vss}
N 1660 -980 1680 -980 {lab=vss}
C {lab_pin.sym} 1680 -980 0 1 {name=l307 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1100 0 0 {name=MDC3P
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1980 -1100 1960 -1100 {lab=cross_n[3]}
C {lab_pin.sym} 1960 -1100 0 0 {name=l310 sig_type=std_logic lab=cross_n[3]}
N 2020 -1070 2040 -1070 {lab=cross_on_3}
C {lab_pin.sym} 2040 -1070 0 1 {name=l312 sig_type=std_logic lab=cross_on_3}
N 2020 -1130 2040 -1130 {lab=vdd}
C {lab_pin.sym} 2040 -1130 0 1 {name=l314 sig_type=std_logic lab=vdd}
N 2020 -1100 2040 -1100 {lab=vdd}
C {lab_pin.sym} 2040 -1100 0 1 {name=l316 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -980 0 0 {name=MDC3N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1980 -980 1960 -980 {lab=cross_n[3]}
C {lab_pin.sym} 1960 -980 0 0 {name=l319 sig_type=std_logic lab=cross_n[3]}
N 2020 -1010 2040 -1010 {lab=cross_on_3}
C {lab_pin.sym} 2040 -1010 0 1 {name=l321 sig_type=std_logic lab=cross_on_3}
N 2020 -950 2040 -950 {lab=vss}
C {lab_pin.sym} 2040 -950 0 1 {name=l323 sig_type=std_logic lab=vss}
N 2020 -980 2040 -980 {lab=vss}
C {lab_pin.sym} 2040 -980 0 1 {name=l325 sig_type=std_logic lab=vss}
T {Rout about 5% of gate R} 1540 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1580 -760 0 0 {name=RGSP3
w=0.5e-6
l=7.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 1580 -790 1580 -810 {lab=straight_on_3}
C {lab_pin.sym} 1580 -810 3 0 {name=l329 sig_type=std_logic lab=straight_on_3}
N 1580 -730 1580 -710 {lab=straight_gate_p3}
C {lab_pin.sym} 1580 -710 1 0 {name=l331 sig_type=std_logic lab=straight_gate_p3}
C {sg13g2_pr/rhigh.sym} 1740 -760 0 0 {name=RGSN3
w=0.5e-6
l=7.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 1740 -790 1740 -810 {lab=straight_on_3}
C {lab_pin.sym} 1740 -810 3 0 {name=l339 sig_type=std_logic lab=straight_on_3}
N 1740 -730 1740 -710 {lab=straight_gate_n3}
C {lab_pin.sym} 1740 -710 1 0 {name=l341 sig_type=std_logic lab=straight_gate_n3}
C {sg13g2_pr/rhigh.sym} 1940 -760 0 0 {name=RGCP3
w=0.5e-6
l=7.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 1940 -790 1940 -810 {lab=cross_on_3}
C {lab_pin.sym} 1940 -810 3 0 {name=l349 sig_type=std_logic lab=cross_on_3}
N 1940 -730 1940 -710 {lab=cross_gate_p3}
C {lab_pin.sym} 1940 -710 1 0 {name=l351 sig_type=std_logic lab=cross_gate_p3}
C {sg13g2_pr/rhigh.sym} 2100 -760 0 0 {name=RGCN3
w=0.5e-6
l=7.2e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 2100 -790 2100 -810 {lab=cross_on_3}
C {lab_pin.sym} 2100 -810 3 0 {name=l359 sig_type=std_logic lab=cross_on_3}
N 2100 -730 2100 -710 {lab=cross_gate_n3}
C {lab_pin.sym} 2100 -710 1 0 {name=l361 sig_type=std_logic lab=cross_gate_n3}
T {23.6 k: over 10 Xc of the on gate at 26 GHz, ff_hot} 1540 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -340 0 0 {name=MSSP3
l=0.13u
w=2.4u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1620 -340 1600 -340 {lab=straight_gate_p3}
C {lab_pin.sym} 1600 -340 0 0 {name=l371 sig_type=std_logic lab=straight_gate_p3}
N 1660 -370 1680 -370 {lab=in_p}
C {lab_pin.sym} 1680 -370 0 1 {name=l373 sig_type=std_logic lab=in_p}
N 1660 -310 1680 -310 {lab=out_p}
C {lab_pin.sym} 1680 -310 0 1 {name=l375 sig_type=std_logic lab=out_p}
N 1660 -340 1680 -340 {lab=vss}
C {lab_pin.sym} 1680 -340 0 1 {name=l377 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -160 0 0 {name=MSSN3
l=0.13u
w=2.4u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1620 -160 1600 -160 {lab=straight_gate_n3}
C {lab_pin.sym} 1600 -160 0 0 {name=l380 sig_type=std_logic lab=straight_gate_n3}
N 1660 -190 1680 -190 {lab=in_n}
C {lab_pin.sym} 1680 -190 0 1 {name=l382 sig_type=std_logic lab=in_n}
N 1660 -130 1680 -130 {lab=out_n}
C {lab_pin.sym} 1680 -130 0 1 {name=l384 sig_type=std_logic lab=out_n}
N 1660 -160 1680 -160 {lab=vss}
C {lab_pin.sym} 1680 -160 0 1 {name=l386 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -340 0 0 {name=MSCP3
l=0.13u
w=2.4u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1980 -340 1960 -340 {lab=cross_gate_p3}
C {lab_pin.sym} 1960 -340 0 0 {name=l389 sig_type=std_logic lab=cross_gate_p3}
N 2020 -370 2040 -370 {lab=out_n}
C {lab_pin.sym} 2040 -370 0 1 {name=l391 sig_type=std_logic lab=out_n}
N 2020 -310 2040 -310 {lab=in_p}
C {lab_pin.sym} 2040 -310 0 1 {name=l393 sig_type=std_logic lab=in_p}
N 2020 -340 2040 -340 {lab=vss}
C {lab_pin.sym} 2040 -340 0 1 {name=l395 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -160 0 0 {name=MSCN3
l=0.13u
w=2.4u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1980 -160 1960 -160 {lab=cross_gate_n3}
C {lab_pin.sym} 1960 -160 0 0 {name=l398 sig_type=std_logic lab=cross_gate_n3}
N 2020 -190 2040 -190 {lab=out_p}
C {lab_pin.sym} 2040 -190 0 1 {name=l400 sig_type=std_logic lab=out_p}
N 2020 -130 2040 -130 {lab=in_n}
C {lab_pin.sym} 2040 -130 0 1 {name=l402 sig_type=std_logic lab=in_n}
N 2020 -160 2040 -160 {lab=vss}
C {lab_pin.sym} 2040 -160 0 1 {name=l404 sig_type=std_logic lab=vss}
T {8 units of 0.3 um: node cap and S22} 1540 -100 0 0 0.2 0.2 {}
T {bit 2} 2300 -1240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -1100 0 0 {name=MDS2P
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2380 -1100 2360 -1100 {lab=straight_n[2]}
C {lab_pin.sym} 2360 -1100 0 0 {name=l409 sig_type=std_logic lab=straight_n[2]}
N 2420 -1070 2440 -1070 {lab=straight_on_2}
C {lab_pin.sym} 2440 -1070 0 1 {name=l411 sig_type=std_logic lab=straight_on_2}
N 2420 -1130 2440 -1130 {lab=vdd}
C {lab_pin.sym} 2440 -1130 0 1 {name=l413 sig_type=std_logic lab=vdd}
N 2420 -1100 2440 -1100 {lab=vdd}
C {lab_pin.sym} 2440 -1100 0 1 {name=l415 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -980 0 0 {name=MDS2N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2380 -980 2360 -980 {lab=straight_n[2]}
C {lab_pin.sym} 2360 -980 0 0 {name=l418 sig_type=std_logic lab=straight_n[2]}
N 2420 -1010 2440 -1010 {lab=straight_on_2}
C {lab_pin.sym} 2440 -1010 0 1 {name=l420 sig_type=std_logic lab=straight_on_2}
N 2420 -950 2440 -950 {lab=vss}
C {lab_pin.sym} 2440 -950 0 1 {name=l422 sig_type=std_logic lab=vss}
N 2420 -980 2440 -980 {lab=vss}
C {lab_pin.sym} 2440 -980 0 1 {name=l424 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -1100 0 0 {name=MDC2P
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2740 -1100 2720 -1100 {lab=cross_n[2]}
C {lab_pin.sym} 2720 -1100 0 0 {name=l427 sig_type=std_logic lab=cross_n[2]}
N 2780 -1070 2800 -1070 {lab=cross_on_2}
C {lab_pin.sym} 2800 -1070 0 1 {name=l429 sig_type=std_logic lab=cross_on_2}
N 2780 -1130 2800 -1130 {lab=vdd}
C {lab_pin.sym} 2800 -1130 0 1 {name=l431 sig_type=std_logic lab=vdd}
N 2780 -1100 2800 -1100 {lab=vdd}
C {lab_pin.sym} 2800 -1100 0 1 {name=l433 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 -980 0 0 {name=MDC2N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2740 -980 2720 -980 {lab=cross_n[2]}
C {lab_pin.sym} 2720 -980 0 0 {name=l436 sig_type=std_logic lab=cross_n[2]}
N 2780 -1010 2800 -1010 {lab=cross_on_2}
C {lab_pin.sym} 2800 -1010 0 1 {name=l438 sig_type=std_logic lab=cross_on_2}
N 2780 -950 2800 -950 {lab=vss}
C {lab_pin.sym} 2800 -950 0 1 {name=l440 sig_type=std_logic lab=vss}
N 2780 -980 2800 -980 {lab=vss}
C {lab_pin.sym} 2800 -980 0 1 {name=l442 sig_type=std_logic lab=vss}
T {Rout about 5% of gate R} 2300 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2340 -760 0 0 {name=RGSP2
w=0.5e-6
l=14.4e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 2340 -790 2340 -810 {lab=straight_on_2}
C {lab_pin.sym} 2340 -810 3 0 {name=l446 sig_type=std_logic lab=straight_on_2}
N 2340 -730 2340 -710 {lab=straight_gate_p2}
C {lab_pin.sym} 2340 -710 1 0 {name=l448 sig_type=std_logic lab=straight_gate_p2}
C {sg13g2_pr/rhigh.sym} 2500 -760 0 0 {name=RGSN2
w=0.5e-6
l=14.4e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 2500 -790 2500 -810 {lab=straight_on_2}
C {lab_pin.sym} 2500 -810 3 0 {name=l456 sig_type=std_logic lab=straight_on_2}
N 2500 -730 2500 -710 {lab=straight_gate_n2}
C {lab_pin.sym} 2500 -710 1 0 {name=l458 sig_type=std_logic lab=straight_gate_n2}
C {sg13g2_pr/rhigh.sym} 2700 -760 0 0 {name=RGCP2
w=0.5e-6
l=14.4e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 2700 -790 2700 -810 {lab=cross_on_2}
C {lab_pin.sym} 2700 -810 3 0 {name=l466 sig_type=std_logic lab=cross_on_2}
N 2700 -730 2700 -710 {lab=cross_gate_p2}
C {lab_pin.sym} 2700 -710 1 0 {name=l468 sig_type=std_logic lab=cross_gate_p2}
C {sg13g2_pr/rhigh.sym} 2860 -760 0 0 {name=RGCN2
w=0.5e-6
l=14.4e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 2860 -790 2860 -810 {lab=cross_on_2}
C {lab_pin.sym} 2860 -810 3 0 {name=l476 sig_type=std_logic lab=cross_on_2}
N 2860 -730 2860 -710 {lab=cross_gate_n2}
C {lab_pin.sym} 2860 -710 1 0 {name=l478 sig_type=std_logic lab=cross_gate_n2}
T {47 k: over 10 Xc of the on gate at 26 GHz, ff_hot} 2300 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -340 0 0 {name=MSSP2
l=0.13u
w=1.2u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2380 -340 2360 -340 {lab=straight_gate_p2}
C {lab_pin.sym} 2360 -340 0 0 {name=l488 sig_type=std_logic lab=straight_gate_p2}
N 2420 -370 2440 -370 {lab=in_p}
C {lab_pin.sym} 2440 -370 0 1 {name=l490 sig_type=std_logic lab=in_p}
N 2420 -310 2440 -310 {lab=out_p}
C {lab_pin.sym} 2440 -310 0 1 {name=l492 sig_type=std_logic lab=out_p}
N 2420 -340 2440 -340 {lab=vss}
C {lab_pin.sym} 2440 -340 0 1 {name=l494 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -160 0 0 {name=MSSN2
l=0.13u
w=1.2u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2380 -160 2360 -160 {lab=straight_gate_n2}
C {lab_pin.sym} 2360 -160 0 0 {name=l497 sig_type=std_logic lab=straight_gate_n2}
N 2420 -190 2440 -190 {lab=in_n}
C {lab_pin.sym} 2440 -190 0 1 {name=l499 sig_type=std_logic lab=in_n}
N 2420 -130 2440 -130 {lab=out_n}
C {lab_pin.sym} 2440 -130 0 1 {name=l501 sig_type=std_logic lab=out_n}
N 2420 -160 2440 -160 {lab=vss}
C {lab_pin.sym} 2440 -160 0 1 {name=l503 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 -340 0 0 {name=MSCP2
l=0.13u
w=1.2u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2740 -340 2720 -340 {lab=cross_gate_p2}
C {lab_pin.sym} 2720 -340 0 0 {name=l506 sig_type=std_logic lab=cross_gate_p2}
N 2780 -370 2800 -370 {lab=out_n}
C {lab_pin.sym} 2800 -370 0 1 {name=l508 sig_type=std_logic lab=out_n}
N 2780 -310 2800 -310 {lab=in_p}
C {lab_pin.sym} 2800 -310 0 1 {name=l510 sig_type=std_logic lab=in_p}
N 2780 -340 2800 -340 {lab=vss}
C {lab_pin.sym} 2800 -340 0 1 {name=l512 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 -160 0 0 {name=MSCN2
l=0.13u
w=1.2u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2740 -160 2720 -160 {lab=cross_gate_n2}
C {lab_pin.sym} 2720 -160 0 0 {name=l515 sig_type=std_logic lab=cross_gate_n2}
N 2780 -190 2800 -190 {lab=out_p}
C {lab_pin.sym} 2800 -190 0 1 {name=l517 sig_type=std_logic lab=out_p}
N 2780 -130 2800 -130 {lab=in_n}
C {lab_pin.sym} 2800 -130 0 1 {name=l519 sig_type=std_logic lab=in_n}
N 2780 -160 2800 -160 {lab=vss}
C {lab_pin.sym} 2800 -160 0 1 {name=l521 sig_type=std_logic lab=vss}
T {4 units of 0.3 um: node cap and S22} 2300 -100 0 0 0.2 0.2 {}
T {bit 1} 3060 -1240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 -1100 0 0 {name=MDS1P
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3140 -1100 3120 -1100 {lab=straight_n[1]}
C {lab_pin.sym} 3120 -1100 0 0 {name=l526 sig_type=std_logic lab=straight_n[1]}
N 3180 -1070 3200 -1070 {lab=straight_on_1}
C {lab_pin.sym} 3200 -1070 0 1 {name=l528 sig_type=std_logic lab=straight_on_1}
N 3180 -1130 3200 -1130 {lab=vdd}
C {lab_pin.sym} 3200 -1130 0 1 {name=l530 sig_type=std_logic lab=vdd}
N 3180 -1100 3200 -1100 {lab=vdd}
C {lab_pin.sym} 3200 -1100 0 1 {name=l532 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 -980 0 0 {name=MDS1N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3140 -980 3120 -980 {lab=straight_n[1]}
C {lab_pin.sym} 3120 -980 0 0 {name=l535 sig_type=std_logic lab=straight_n[1]}
N 3180 -1010 3200 -1010 {lab=straight_on_1}
C {lab_pin.sym} 3200 -1010 0 1 {name=l537 sig_type=std_logic lab=straight_on_1}
N 3180 -950 3200 -950 {lab=vss}
C {lab_pin.sym} 3200 -950 0 1 {name=l539 sig_type=std_logic lab=vss}
N 3180 -980 3200 -980 {lab=vss}
C {lab_pin.sym} 3200 -980 0 1 {name=l541 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 -1100 0 0 {name=MDC1P
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3500 -1100 3480 -1100 {lab=cross_n[1]}
C {lab_pin.sym} 3480 -1100 0 0 {name=l544 sig_type=std_logic lab=cross_n[1]}
N 3540 -1070 3560 -1070 {lab=cross_on_1}
C {lab_pin.sym} 3560 -1070 0 1 {name=l546 sig_type=std_logic lab=cross_on_1}
N 3540 -1130 3560 -1130 {lab=vdd}
C {lab_pin.sym} 3560 -1130 0 1 {name=l548 sig_type=std_logic lab=vdd}
N 3540 -1100 3560 -1100 {lab=vdd}
C {lab_pin.sym} 3560 -1100 0 1 {name=l550 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 -980 0 0 {name=MDC1N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3500 -980 3480 -980 {lab=cross_n[1]}
C {lab_pin.sym} 3480 -980 0 0 {name=l553 sig_type=std_logic lab=cross_n[1]}
N 3540 -1010 3560 -1010 {lab=cross_on_1}
C {lab_pin.sym} 3560 -1010 0 1 {name=l555 sig_type=std_logic lab=cross_on_1}
N 3540 -950 3560 -950 {lab=vss}
C {lab_pin.sym} 3560 -950 0 1 {name=l557 sig_type=std_logic lab=vss}
N 3540 -980 3560 -980 {lab=vss}
C {lab_pin.sym} 3560 -980 0 1 {name=l559 sig_type=std_logic lab=vss}
T {bit 2's driver, for its 47 k resistor and wire load} 3060 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3100 -760 0 0 {name=RGSP1
w=0.5e-6
l=14.4e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 3100 -790 3100 -810 {lab=straight_on_1}
C {lab_pin.sym} 3100 -810 3 0 {name=l563 sig_type=std_logic lab=straight_on_1}
N 3100 -730 3100 -710 {lab=straight_gate_p1}
C {lab_pin.sym} 3100 -710 1 0 {name=l565 sig_type=std_logic lab=straight_gate_p1}
C {sg13g2_pr/rhigh.sym} 3260 -760 0 0 {name=RGSN1
w=0.5e-6
l=14.4e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 3260 -790 3260 -810 {lab=straight_on_1}
C {lab_pin.sym} 3260 -810 3 0 {name=l573 sig_type=std_logic lab=straight_on_1}
N 3260 -730 3260 -710 {lab=straight_gate_n1}
C {lab_pin.sym} 3260 -710 1 0 {name=l575 sig_type=std_logic lab=straight_gate_n1}
C {sg13g2_pr/rhigh.sym} 3460 -760 0 0 {name=RGCP1
w=0.5e-6
l=14.4e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 3460 -790 3460 -810 {lab=cross_on_1}
C {lab_pin.sym} 3460 -810 3 0 {name=l583 sig_type=std_logic lab=cross_on_1}
N 3460 -730 3460 -710 {lab=cross_gate_p1}
C {lab_pin.sym} 3460 -710 1 0 {name=l585 sig_type=std_logic lab=cross_gate_p1}
C {sg13g2_pr/rhigh.sym} 3620 -760 0 0 {name=RGCN1
w=0.5e-6
l=14.4e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 3620 -790 3620 -810 {lab=cross_on_1}
C {lab_pin.sym} 3620 -810 3 0 {name=l593 sig_type=std_logic lab=cross_on_1}
N 3620 -730 3620 -710 {lab=cross_gate_n1}
C {lab_pin.sym} 3620 -710 1 0 {name=l595 sig_type=std_logic lab=cross_gate_n1}
T {47 k as bit 2: a longer rhigh loads its gate with more} 3060 -690 0 0 0.2 0.2 {}
T {self-capacitance than the gate has, and settles slower} 3060 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 -340 0 0 {name=MSSP1
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3140 -340 3120 -340 {lab=straight_gate_p1}
C {lab_pin.sym} 3120 -340 0 0 {name=l605 sig_type=std_logic lab=straight_gate_p1}
N 3180 -370 3200 -370 {lab=in_p}
C {lab_pin.sym} 3200 -370 0 1 {name=l607 sig_type=std_logic lab=in_p}
N 3180 -310 3200 -310 {lab=out_p}
C {lab_pin.sym} 3200 -310 0 1 {name=l609 sig_type=std_logic lab=out_p}
N 3180 -340 3200 -340 {lab=vss}
C {lab_pin.sym} 3200 -340 0 1 {name=l611 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 -160 0 0 {name=MSSN1
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3140 -160 3120 -160 {lab=straight_gate_n1}
C {lab_pin.sym} 3120 -160 0 0 {name=l614 sig_type=std_logic lab=straight_gate_n1}
N 3180 -190 3200 -190 {lab=in_n}
C {lab_pin.sym} 3200 -190 0 1 {name=l616 sig_type=std_logic lab=in_n}
N 3180 -130 3200 -130 {lab=out_n}
C {lab_pin.sym} 3200 -130 0 1 {name=l618 sig_type=std_logic lab=out_n}
N 3180 -160 3200 -160 {lab=vss}
C {lab_pin.sym} 3200 -160 0 1 {name=l620 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 -340 0 0 {name=MSCP1
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3500 -340 3480 -340 {lab=cross_gate_p1}
C {lab_pin.sym} 3480 -340 0 0 {name=l623 sig_type=std_logic lab=cross_gate_p1}
N 3540 -370 3560 -370 {lab=out_n}
C {lab_pin.sym} 3560 -370 0 1 {name=l625 sig_type=std_logic lab=out_n}
N 3540 -310 3560 -310 {lab=in_p}
C {lab_pin.sym} 3560 -310 0 1 {name=l627 sig_type=std_logic lab=in_p}
N 3540 -340 3560 -340 {lab=vss}
C {lab_pin.sym} 3560 -340 0 1 {name=l629 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 -160 0 0 {name=MSCN1
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3500 -160 3480 -160 {lab=cross_gate_n1}
C {lab_pin.sym} 3480 -160 0 0 {name=l632 sig_type=std_logic lab=cross_gate_n1}
N 3540 -190 3560 -190 {lab=out_p}
C {lab_pin.sym} 3560 -190 0 1 {name=l634 sig_type=std_logic lab=out_p}
N 3540 -130 3560 -130 {lab=in_n}
C {lab_pin.sym} 3560 -130 0 1 {name=l636 sig_type=std_logic lab=in_n}
N 3540 -160 3560 -160 {lab=vss}
C {lab_pin.sym} 3560 -160 0 1 {name=l638 sig_type=std_logic lab=vss}
T {2 units of 0.3 um: node cap and S22} 3060 -100 0 0 0.2 0.2 {}
T {bit 0} 3820 -1240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 -1100 0 0 {name=MDS0P
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3900 -1100 3880 -1100 {lab=straight_n[0]}
C {lab_pin.sym} 3880 -1100 0 0 {name=l643 sig_type=std_logic lab=straight_n[0]}
N 3940 -1070 3960 -1070 {lab=straight_on_0}
C {lab_pin.sym} 3960 -1070 0 1 {name=l645 sig_type=std_logic lab=straight_on_0}
N 3940 -1130 3960 -1130 {lab=vdd}
C {lab_pin.sym} 3960 -1130 0 1 {name=l647 sig_type=std_logic lab=vdd}
N 3940 -1100 3960 -1100 {lab=vdd}
C {lab_pin.sym} 3960 -1100 0 1 {name=l649 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 -980 0 0 {name=MDS0N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3900 -980 3880 -980 {lab=straight_n[0]}
C {lab_pin.sym} 3880 -980 0 0 {name=l652 sig_type=std_logic lab=straight_n[0]}
N 3940 -1010 3960 -1010 {lab=straight_on_0}
C {lab_pin.sym} 3960 -1010 0 1 {name=l654 sig_type=std_logic lab=straight_on_0}
N 3940 -950 3960 -950 {lab=vss}
C {lab_pin.sym} 3960 -950 0 1 {name=l656 sig_type=std_logic lab=vss}
N 3940 -980 3960 -980 {lab=vss}
C {lab_pin.sym} 3960 -980 0 1 {name=l658 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4280 -1100 0 0 {name=MDC0P
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4260 -1100 4240 -1100 {lab=cross_n[0]}
C {lab_pin.sym} 4240 -1100 0 0 {name=l661 sig_type=std_logic lab=cross_n[0]}
N 4300 -1070 4320 -1070 {lab=cross_on_0}
C {lab_pin.sym} 4320 -1070 0 1 {name=l663 sig_type=std_logic lab=cross_on_0}
N 4300 -1130 4320 -1130 {lab=vdd}
C {lab_pin.sym} 4320 -1130 0 1 {name=l665 sig_type=std_logic lab=vdd}
N 4300 -1100 4320 -1100 {lab=vdd}
C {lab_pin.sym} 4320 -1100 0 1 {name=l667 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4280 -980 0 0 {name=MDC0N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4260 -980 4240 -980 {lab=cross_n[0]}
C {lab_pin.sym} 4240 -980 0 0 {name=l670 sig_type=std_logic lab=cross_n[0]}
N 4300 -1010 4320 -1010 {lab=cross_on_0}
C {lab_pin.sym} 4320 -1010 0 1 {name=l672 sig_type=std_logic lab=cross_on_0}
N 4300 -950 4320 -950 {lab=vss}
C {lab_pin.sym} 4320 -950 0 1 {name=l674 sig_type=std_logic lab=vss}
N 4300 -980 4320 -980 {lab=vss}
C {lab_pin.sym} 4320 -980 0 1 {name=l676 sig_type=std_logic lab=vss}
T {bit 2's driver, for its 47 k resistor and wire load} 3820 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3860 -760 0 0 {name=RGSP0
w=0.5e-6
l=14.4e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 3860 -790 3860 -810 {lab=straight_on_0}
C {lab_pin.sym} 3860 -810 3 0 {name=l680 sig_type=std_logic lab=straight_on_0}
N 3860 -730 3860 -710 {lab=straight_gate_p0}
C {lab_pin.sym} 3860 -710 1 0 {name=l682 sig_type=std_logic lab=straight_gate_p0}
C {sg13g2_pr/rhigh.sym} 4020 -760 0 0 {name=RGSN0
w=0.5e-6
l=14.4e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 4020 -790 4020 -810 {lab=straight_on_0}
C {lab_pin.sym} 4020 -810 3 0 {name=l690 sig_type=std_logic lab=straight_on_0}
N 4020 -730 4020 -710 {lab=straight_gate_n0}
C {lab_pin.sym} 4020 -710 1 0 {name=l692 sig_type=std_logic lab=straight_gate_n0}
C {sg13g2_pr/rhigh.sym} 4220 -760 0 0 {name=RGCP0
w=0.5e-6
l=14.4e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 4220 -790 4220 -810 {lab=cross_on_0}
C {lab_pin.sym} 4220 -810 3 0 {name=l700 sig_type=std_logic lab=cross_on_0}
N 4220 -730 4220 -710 {lab=cross_gate_p0}
C {lab_pin.sym} 4220 -710 1 0 {name=l702 sig_type=std_logic lab=cross_gate_p0}
C {sg13g2_pr/rhigh.sym} 4380 -760 0 0 {name=RGCN0
w=0.5e-6
l=14.4e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N 4380 -790 4380 -810 {lab=cross_on_0}
C {lab_pin.sym} 4380 -810 3 0 {name=l710 sig_type=std_logic lab=cross_on_0}
N 4380 -730 4380 -710 {lab=cross_gate_n0}
C {lab_pin.sym} 4380 -710 1 0 {name=l712 sig_type=std_logic lab=cross_gate_n0}
T {47 k as bit 2: at 188 k the rhigh's own capacitance} 3820 -690 0 0 0.2 0.2 {}
T {held the gate near ground and settled in 0.8 ns} 3820 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 -340 0 0 {name=MSSP0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3900 -340 3880 -340 {lab=straight_gate_p0}
C {lab_pin.sym} 3880 -340 0 0 {name=l724 sig_type=std_logic lab=straight_gate_p0}
N 3940 -370 3960 -370 {lab=in_p}
C {lab_pin.sym} 3960 -370 0 1 {name=l726 sig_type=std_logic lab=in_p}
N 3940 -310 3960 -310 {lab=out_p}
C {lab_pin.sym} 3960 -310 0 1 {name=l728 sig_type=std_logic lab=out_p}
N 3940 -340 3960 -340 {lab=vss}
C {lab_pin.sym} 3960 -340 0 1 {name=l730 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 -160 0 0 {name=MSSN0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3900 -160 3880 -160 {lab=straight_gate_n0}
C {lab_pin.sym} 3880 -160 0 0 {name=l733 sig_type=std_logic lab=straight_gate_n0}
N 3940 -190 3960 -190 {lab=in_n}
C {lab_pin.sym} 3960 -190 0 1 {name=l735 sig_type=std_logic lab=in_n}
N 3940 -130 3960 -130 {lab=out_n}
C {lab_pin.sym} 3960 -130 0 1 {name=l737 sig_type=std_logic lab=out_n}
N 3940 -160 3960 -160 {lab=vss}
C {lab_pin.sym} 3960 -160 0 1 {name=l739 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4280 -340 0 0 {name=MSCP0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4260 -340 4240 -340 {lab=cross_gate_p0}
C {lab_pin.sym} 4240 -340 0 0 {name=l742 sig_type=std_logic lab=cross_gate_p0}
N 4300 -370 4320 -370 {lab=out_n}
C {lab_pin.sym} 4320 -370 0 1 {name=l744 sig_type=std_logic lab=out_n}
N 4300 -310 4320 -310 {lab=in_p}
C {lab_pin.sym} 4320 -310 0 1 {name=l746 sig_type=std_logic lab=in_p}
N 4300 -340 4320 -340 {lab=vss}
C {lab_pin.sym} 4320 -340 0 1 {name=l748 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4280 -160 0 0 {name=MSCN0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4260 -160 4240 -160 {lab=cross_gate_n0}
C {lab_pin.sym} 4240 -160 0 0 {name=l751 sig_type=std_logic lab=cross_gate_n0}
N 4300 -190 4320 -190 {lab=out_p}
C {lab_pin.sym} 4320 -190 0 1 {name=l753 sig_type=std_logic lab=out_p}
N 4300 -130 4320 -130 {lab=in_n}
C {lab_pin.sym} 4320 -130 0 1 {name=l755 sig_type=std_logic lab=in_n}
N 4300 -160 4320 -160 {lab=vss}
C {lab_pin.sym} 4320 -160 0 1 {name=l757 sig_type=std_logic lab=vss}
T {1 unit of 0.3 um: node cap and S22} 3820 -100 0 0 0.2 0.2 {}
