v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=in_p dir=inout}
L 4 -120 -100 -100 -100 {}
T {in_p} -95 -106 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=in_n dir=inout}
L 4 -120 -60 -100 -60 {}
T {in_n} -95 -66 0 0 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=out_p dir=inout}
L 4 100 -100 120 -100 {}
T {out_p} 95 -106 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=out_n dir=inout}
L 4 100 -60 120 -60 {}
T {out_n} 95 -66 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=straight_n[5:0] dir=in}
L 4 -120 20 -100 20 {}
T {straight_n[5:0]} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=cross_n[5:0] dir=in}
L 4 -120 60 -100 60 {}
T {cross_n[5:0]} -95 54 0 0 0.2 0.2 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
L 4 0 -160 0 -140 {}
T {vdd} 5 -136 0 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 4 0 160 0 140 {}
T {vss} 5 122 0 0 0.2 0.2 {}
T {@symname} -30 -20 0 0 0.3 0.3 {}
T {@name} -30 0 0 0 0.25 0.25 {}
