v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname ctap_w=@ctap_w ctap_l=@ctap_l"
template="name=x1 ctap_w=70u ctap_l=70u"
}
V {}
S {}
E {}
L 4 -120 -170 120 -170 {}
L 4 -120 170 120 170 {}
L 4 -120 -170 -120 170 {}
L 4 120 -170 120 170 {}
L 7 -140 -150 -120 -150 {}
T {vrefp} -115 -154 0 0 0.2 0.2 {}
L 7 -140 -130 -120 -130 {}
T {vrefn} -115 -134 0 0 0.2 0.2 {}
L 7 120 -150 140 -150 {}
T {t1} 115 -154 0 1 0.2 0.2 {}
L 7 120 -130 140 -130 {}
T {t2} 115 -134 0 1 0.2 0.2 {}
L 7 120 -110 140 -110 {}
T {t3} 115 -114 0 1 0.2 0.2 {}
L 7 120 -90 140 -90 {}
T {t4} 115 -94 0 1 0.2 0.2 {}
L 7 120 -70 140 -70 {}
T {t5} 115 -74 0 1 0.2 0.2 {}
L 7 120 -50 140 -50 {}
T {t6} 115 -54 0 1 0.2 0.2 {}
L 7 120 -30 140 -30 {}
T {t7} 115 -34 0 1 0.2 0.2 {}
L 7 120 -10 140 -10 {}
T {t8} 115 -14 0 1 0.2 0.2 {}
L 7 120 10 140 10 {}
T {t9} 115 6 0 1 0.2 0.2 {}
L 7 120 30 140 30 {}
T {t10} 115 26 0 1 0.2 0.2 {}
L 7 120 50 140 50 {}
T {t11} 115 46 0 1 0.2 0.2 {}
L 7 120 70 140 70 {}
T {t12} 115 66 0 1 0.2 0.2 {}
L 7 120 90 140 90 {}
T {t13} 115 86 0 1 0.2 0.2 {}
L 7 120 110 140 110 {}
T {t14} 115 106 0 1 0.2 0.2 {}
L 7 120 130 140 130 {}
T {t15} 115 126 0 1 0.2 0.2 {}
L 7 120 150 140 150 {}
T {vss} 115 146 0 1 0.2 0.2 {}
T {@symname} 0 -200 0 0 0.3 0.3 {hcenter=true}
T {@name} 120 -190 0 1 0.2 0.2 {}
T {ctap_w=@ctap_w ctap_l=@ctap_l} 0 180 0 0 0.2 0.2 {hcenter=true}
B 5 -142.5 -152.5 -137.5 -147.5 {name=vrefp dir=inout}
B 5 -142.5 -132.5 -137.5 -127.5 {name=vrefn dir=inout}
B 5 137.5 -152.5 142.5 -147.5 {name=t1 dir=out}
B 5 137.5 -132.5 142.5 -127.5 {name=t2 dir=out}
B 5 137.5 -112.5 142.5 -107.5 {name=t3 dir=out}
B 5 137.5 -92.5 142.5 -87.5 {name=t4 dir=out}
B 5 137.5 -72.5 142.5 -67.5 {name=t5 dir=out}
B 5 137.5 -52.5 142.5 -47.5 {name=t6 dir=out}
B 5 137.5 -32.5 142.5 -27.5 {name=t7 dir=out}
B 5 137.5 -12.5 142.5 -7.5 {name=t8 dir=out}
B 5 137.5 7.5 142.5 12.5 {name=t9 dir=out}
B 5 137.5 27.5 142.5 32.5 {name=t10 dir=out}
B 5 137.5 47.5 142.5 52.5 {name=t11 dir=out}
B 5 137.5 67.5 142.5 72.5 {name=t12 dir=out}
B 5 137.5 87.5 142.5 92.5 {name=t13 dir=out}
B 5 137.5 107.5 142.5 112.5 {name=t14 dir=out}
B 5 137.5 127.5 142.5 132.5 {name=t15 dir=out}
B 5 137.5 147.5 142.5 152.5 {name=vss dir=inout}
