v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {taper of about 3 into 0.5 pF} -120 -130 0 0 0.3 0.3 {}
T {even stage count keeps the polarity} -120 170 0 0 0.3 0.3 {}
N -50 0 -20 0 {lab=clk}
N 20 30 20 60 {lab=c1}
N 20 -30 20 -60 {lab=vdd}
N 20 0 20 -30 {lab=vdd}
N 250 0 280 0 {lab=c1}
N 320 30 320 60 {lab=c2}
N 320 -30 320 -60 {lab=vdd}
N 320 0 320 -30 {lab=vdd}
N 550 0 580 0 {lab=c2}
N 620 30 620 60 {lab=c3}
N 620 -30 620 -60 {lab=vdd}
N 620 0 620 -30 {lab=vdd}
N 850 0 880 0 {lab=c3}
N 920 30 920 60 {lab=clk_cmp}
N 920 -30 920 -60 {lab=vdd}
N 920 0 920 -30 {lab=vdd}
N -50 300 -20 300 {lab=clk}
N 20 270 20 240 {lab=c1}
N 20 330 20 360 {lab=vss}
N 20 300 20 330 {lab=vss}
N 250 300 280 300 {lab=c1}
N 320 270 320 240 {lab=c2}
N 320 330 320 360 {lab=vss}
N 320 300 320 330 {lab=vss}
N 550 300 580 300 {lab=c2}
N 620 270 620 240 {lab=c3}
N 620 330 620 360 {lab=vss}
N 620 300 620 330 {lab=vss}
N 850 300 880 300 {lab=c3}
N 920 270 920 240 {lab=clk_cmp}
N 920 330 920 360 {lab=vss}
N 920 300 920 330 {lab=vss}
C {ipin.sym} -600 0 0 0 {name=p1 lab=clk}
C {opin.sym} -440 0 0 0 {name=p2 lab=clk_cmp}
C {iopin.sym} -280 0 0 0 {name=p3 lab=vdd}
C {iopin.sym} -280 20 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -50 0 0 0 {name=l5 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 60 0 1 {name=l6 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 -60 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=p2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 250 0 0 0 {name=l8 sig_type=std_logic lab=c1}
C {lab_pin.sym} 320 60 0 1 {name=l9 sig_type=std_logic lab=c2}
C {lab_pin.sym} 320 -60 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=p3 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 550 0 0 0 {name=l11 sig_type=std_logic lab=c2}
C {lab_pin.sym} 620 60 0 1 {name=l12 sig_type=std_logic lab=c3}
C {lab_pin.sym} 620 -60 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=p4 l=0.13u w=44u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 850 0 0 0 {name=l14 sig_type=std_logic lab=c3}
C {lab_pin.sym} 920 60 0 1 {name=l15 sig_type=std_logic lab=clk_cmp}
C {lab_pin.sym} 920 -60 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -50 300 0 0 {name=l17 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 240 0 1 {name=l18 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 360 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=n2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 250 300 0 0 {name=l20 sig_type=std_logic lab=c1}
C {lab_pin.sym} 320 240 0 1 {name=l21 sig_type=std_logic lab=c2}
C {lab_pin.sym} 320 360 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=n3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 550 300 0 0 {name=l23 sig_type=std_logic lab=c2}
C {lab_pin.sym} 620 240 0 1 {name=l24 sig_type=std_logic lab=c3}
C {lab_pin.sym} 620 360 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=n4 l=0.13u w=22u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 850 300 0 0 {name=l26 sig_type=std_logic lab=c3}
C {lab_pin.sym} 920 240 0 1 {name=l27 sig_type=std_logic lab=clk_cmp}
C {lab_pin.sym} 920 360 0 1 {name=l28 sig_type=std_logic lab=vss}
