v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 -100 70 100 70 {}
L 4 -100 -70 -100 70 {}
L 4 100 -70 100 70 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=vm_p dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=vm_n dir=inout}
B 5 137.5 -42.5 142.5 -37.5 {name=cmb_p dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=cmb_n dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
L 4 -140 -40 -100 -40 {}
T {vm_p} -95 -46 0 0 0.2 0.2 {}
L 4 -140 0 -100 0 {}
T {vm_n} -95 -6 0 0 0.2 0.2 {}
L 4 100 -40 140 -40 {}
T {cmb_p} 95 -46 0 1 0.2 0.2 {}
L 4 100 0 140 0 {}
T {cmb_n} 95 -6 0 1 0.2 0.2 {}
L 4 0 70 0 110 {}
T {vss} 5 50 0 0 0.2 0.2 {}
T {@symname} -60 -100 0 0 0.3 0.3 {}
T {@name} 105 75 0 0 0.2 0.2 {}
