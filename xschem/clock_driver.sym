v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -40 120 -40 {}
L 4 -120 40 120 40 {}
L 4 -120 -40 -120 40 {}
L 4 120 -40 120 40 {}
L 7 -140 -20 -120 -20 {}
T {clk} -115 -24 0 0 0.2 0.2 {}
L 7 120 -20 140 -20 {}
T {clk_cmp} 115 -24 0 1 0.2 0.2 {}
L 7 120 0 140 0 {}
T {vdd} 115 -4 0 1 0.2 0.2 {}
L 7 120 20 140 20 {}
T {vss} 115 16 0 1 0.2 0.2 {}
T {@symname} 0 -70 0 0 0.3 0.3 {hcenter=true}
T {@name} 120 -60 0 1 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=clk dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=clk_cmp dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=vdd dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=vss dir=inout}
