v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 -100 90 100 90 {}
L 4 -100 -90 -100 90 {}
L 4 100 -90 100 90 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=a_p dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=a_n dir=inout}
B 5 -142.5 17.5 -137.5 22.5 {name=b_p dir=inout}
B 5 -142.5 57.5 -137.5 62.5 {name=b_n dir=inout}
B 5 137.5 -62.5 142.5 -57.5 {name=out_p dir=inout}
B 5 137.5 -22.5 142.5 -17.5 {name=out_n dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout}
L 4 -140 -60 -100 -60 {}
T {a_p} -95 -66 0 0 0.2 0.2 {}
L 4 -140 -20 -100 -20 {}
T {a_n} -95 -26 0 0 0.2 0.2 {}
L 4 -140 20 -100 20 {}
T {b_p} -95 14 0 0 0.2 0.2 {}
L 4 -140 60 -100 60 {}
T {b_n} -95 54 0 0 0.2 0.2 {}
L 4 100 -60 140 -60 {}
T {out_p} 95 -66 0 1 0.2 0.2 {}
L 4 100 -20 140 -20 {}
T {out_n} 95 -26 0 1 0.2 0.2 {}
L 4 0 90 0 130 {}
T {vss} 5 70 0 0 0.2 0.2 {}
T {@symname} -60 -120 0 0 0.3 0.3 {}
T {@name} 105 95 0 0 0.2 0.2 {}
