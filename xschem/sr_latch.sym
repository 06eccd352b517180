v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -50 120 -50 {}
L 4 -120 50 120 50 {}
L 4 -120 -50 -120 50 {}
L 4 120 -50 120 50 {}
L 7 -140 -30 -120 -30 {}
T {s_n} -115 -34 0 0 0.2 0.2 {}
L 7 -140 -10 -120 -10 {}
T {r_n} -115 -14 0 0 0.2 0.2 {}
L 7 120 -30 140 -30 {}
T {q} 115 -34 0 1 0.2 0.2 {}
L 7 120 -10 140 -10 {}
T {q_n} 115 -14 0 1 0.2 0.2 {}
L 7 120 10 140 10 {}
T {vdd} 115 6 0 1 0.2 0.2 {}
L 7 120 30 140 30 {}
T {vss} 115 26 0 1 0.2 0.2 {}
T {@symname} 0 -80 0 0 0.3 0.3 {hcenter=true}
T {@name} 120 -70 0 1 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=s_n dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=r_n dir=in}
B 5 137.5 -32.5 142.5 -27.5 {name=q dir=out}
B 5 137.5 -12.5 142.5 -7.5 {name=q_n dir=out}
B 5 137.5 7.5 142.5 12.5 {name=vdd dir=inout}
B 5 137.5 27.5 142.5 32.5 {name=vss dir=inout}
