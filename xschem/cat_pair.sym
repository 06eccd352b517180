v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 -120 140 120 140 {}
L 4 -120 -140 -120 140 {}
L 4 120 -140 120 140 {}
L 7 -140 -120 -120 -120 {}
T {vin} -115 -124 0 0 0.2 0.2 {}
L 7 -140 -100 -120 -100 {}
T {tap} -115 -104 0 0 0.2 0.2 {}
L 7 -140 -80 -120 -80 {}
T {cal} -115 -84 0 0 0.2 0.2 {}
L 7 -140 -60 -120 -60 {}
T {en_in0} -115 -64 0 0 0.2 0.2 {}
L 7 -140 -40 -120 -40 {}
T {en_in1} -115 -44 0 0 0.2 0.2 {}
L 7 -140 -20 -120 -20 {}
T {en_in2} -115 -24 0 0 0.2 0.2 {}
L 7 -140 0 -120 0 {}
T {en_ref0} -115 -4 0 0 0.2 0.2 {}
L 7 -140 20 -120 20 {}
T {en_ref1} -115 16 0 0 0.2 0.2 {}
L 7 -140 40 -120 40 {}
T {en_ref2} -115 36 0 0 0.2 0.2 {}
L 7 120 60 140 60 {}
T {d_in} 115 56 0 1 0.2 0.2 {}
L 7 120 80 140 80 {}
T {d_ref} 115 76 0 1 0.2 0.2 {}
L 7 120 100 140 100 {}
T {vdd} 115 96 0 1 0.2 0.2 {}
L 7 120 120 140 120 {}
T {vss} 115 116 0 1 0.2 0.2 {}
T {@symname} 0 -170 0 0 0.3 0.3 {hcenter=true}
T {@name} 120 -160 0 1 0.2 0.2 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=vin dir=in}
B 5 -142.5 -102.5 -137.5 -97.5 {name=tap dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=cal dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=en_in0 dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=en_in1 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=en_in2 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=en_ref0 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=en_ref1 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=en_ref2 dir=in}
B 5 137.5 57.5 142.5 62.5 {name=d_in dir=out}
B 5 137.5 77.5 142.5 82.5 {name=d_ref dir=out}
B 5 137.5 97.5 142.5 102.5 {name=vdd dir=inout}
B 5 137.5 117.5 142.5 122.5 {name=vss dir=inout}
