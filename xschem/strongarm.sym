v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 -120 80 120 80 {}
L 4 -120 -80 -120 80 {}
L 4 120 -80 120 80 {}
L 7 -140 -60 -120 -60 {}
T {clk} -115 -64 0 0 0.2 0.2 {}
L 7 -140 -40 -120 -40 {}
T {d_in} -115 -44 0 0 0.2 0.2 {}
L 7 -140 -20 -120 -20 {}
T {d_ref} -115 -24 0 0 0.2 0.2 {}
L 7 120 0 140 0 {}
T {out_in} 115 -4 0 1 0.2 0.2 {}
L 7 120 20 140 20 {}
T {out_ref} 115 16 0 1 0.2 0.2 {}
L 7 120 40 140 40 {}
T {vdd} 115 36 0 1 0.2 0.2 {}
L 7 120 60 140 60 {}
T {vss} 115 56 0 1 0.2 0.2 {}
T {@symname} 0 -110 0 0 0.3 0.3 {hcenter=true}
T {@name} 120 -100 0 1 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=clk dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=d_in dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=d_ref dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=out_in dir=out}
B 5 137.5 17.5 142.5 22.5 {name=out_ref dir=out}
B 5 137.5 37.5 142.5 42.5 {name=vdd dir=inout}
B 5 137.5 57.5 142.5 62.5 {name=vss dir=inout}
