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
B 5 -142.5 -62.5 -137.5 -57.5 {name=in_p dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=in_n dir=inout}
B 5 137.5 -62.5 142.5 -57.5 {name=i_p dir=inout}
B 5 137.5 -22.5 142.5 -17.5 {name=i_n dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=q_p dir=inout}
B 5 137.5 57.5 142.5 62.5 {name=q_n dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout}
L 4 -140 -60 -100 -60 {}
T {in_p} -95 -66 0 0 0.2 0.2 {}
L 4 -140 -20 -100 -20 {}
T {in_n} -95 -26 0 0 0.2 0.2 {}
L 4 100 -60 140 -60 {}
T {i_p} 95 -66 0 1 0.2 0.2 {}
L 4 100 -20 140 -20 {}
T {i_n} 95 -26 0 1 0.2 0.2 {}
L 4 100 20 140 20 {}
T {q_p} 95 14 0 1 0.2 0.2 {}
L 4 100 60 140 60 {}
T {q_n} 95 54 0 1 0.2 0.2 {}
L 4 0 90 0 130 {}
T {vss} 5 70 0 0 0.2 0.2 {}
T {@symname} -60 -120 0 0 0.3 0.3 {}
T {@name} 105 95 0 0 0.2 0.2 {}
