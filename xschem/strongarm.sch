v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reset all four internal nodes high} -120 -130 0 0 0.3 0.3 {}
N -50 0 -20 0 {lab=clk}
N 20 -30 20 -60 {lab=vdd}
N 20 30 20 60 {lab=out_in}
N 20 0 100 0 {lab=vdd}
N 250 0 280 0 {lab=clk}
N 320 -30 320 -60 {lab=vdd}
N 320 30 320 60 {lab=out_ref}
N 320 0 400 0 {lab=vdd}
N 550 0 580 0 {lab=clk}
N 620 -30 620 -60 {lab=vdd}
N 620 30 620 60 {lab=x_in}
N 620 0 700 0 {lab=vdd}
N 850 0 880 0 {lab=clk}
N 920 -30 920 -60 {lab=vdd}
N 920 30 920 60 {lab=x_ref}
N 920 0 1000 0 {lab=vdd}
T {cross-coupled pair, long nmos for matching} -120 170 0 0 0.3 0.3 {}
N -50 300 -20 300 {lab=out_ref}
N 20 270 20 240 {lab=vdd}
N 20 330 20 360 {lab=out_in}
N 20 300 100 300 {lab=vdd}
N 250 300 280 300 {lab=out_in}
N 320 270 320 240 {lab=vdd}
N 320 330 320 360 {lab=out_ref}
N 320 300 400 300 {lab=vdd}
N 550 300 580 300 {lab=out_ref}
N 620 270 620 240 {lab=out_in}
N 620 330 620 360 {lab=x_in}
N 620 300 700 300 {lab=vss}
N 850 300 880 300 {lab=out_in}
N 920 270 920 240 {lab=out_ref}
N 920 330 920 360 {lab=x_ref}
N 920 300 1000 300 {lab=vss}
T {input pair on the preamp outputs, crossed so out_in falls when vin wins} -120 470 0 0 0.3 0.3 {}
N -50 600 -20 600 {lab=d_ref}
N 20 570 20 540 {lab=x_in}
N 20 630 20 660 {lab=x_s}
N 20 600 100 600 {lab=vss}
N 250 600 280 600 {lab=d_in}
N 320 570 320 540 {lab=x_ref}
N 320 630 320 660 {lab=x_s}
N 320 600 400 600 {lab=vss}
T {clocked tail} -120 770 0 0 0.3 0.3 {}
N -50 900 -20 900 {lab=clk}
N 20 870 20 840 {lab=x_s}
N 20 930 20 960 {lab=vss}
N 20 900 100 900 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=r_out_in l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -50 0 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -60 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l3 sig_type=std_logic lab=out_in}
C {lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=r_out_ref l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 250 0 0 0 {name=l5 sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 -60 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 60 0 1 {name=l7 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} 400 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=r_x_in l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 550 0 0 0 {name=l9 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 -60 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 60 0 1 {name=l11 sig_type=std_logic lab=x_in}
C {lab_pin.sym} 700 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=r_x_ref l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 850 0 0 0 {name=l13 sig_type=std_logic lab=clk}
C {lab_pin.sym} 920 -60 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 60 0 1 {name=l15 sig_type=std_logic lab=x_ref}
C {lab_pin.sym} 1000 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=p_in l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -50 300 0 0 {name=l17 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} 20 240 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 360 0 1 {name=l19 sig_type=std_logic lab=out_in}
C {lab_pin.sym} 100 300 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=p_ref l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 250 300 0 0 {name=l21 sig_type=std_logic lab=out_in}
C {lab_pin.sym} 320 240 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 360 0 1 {name=l23 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} 400 300 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=n_in l=0.4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 550 300 0 0 {name=l25 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} 620 240 0 1 {name=l26 sig_type=std_logic lab=out_in}
C {lab_pin.sym} 620 360 0 1 {name=l27 sig_type=std_logic lab=x_in}
C {lab_pin.sym} 700 300 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=n_ref l=0.4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 850 300 0 0 {name=l29 sig_type=std_logic lab=out_in}
C {lab_pin.sym} 920 240 0 1 {name=l30 sig_type=std_logic lab=out_ref}
C {lab_pin.sym} 920 360 0 1 {name=l31 sig_type=std_logic lab=x_ref}
C {lab_pin.sym} 1000 300 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=a_in l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -50 600 0 0 {name=l33 sig_type=std_logic lab=d_ref}
C {lab_pin.sym} 20 540 0 1 {name=l34 sig_type=std_logic lab=x_in}
C {lab_pin.sym} 20 660 0 1 {name=l35 sig_type=std_logic lab=x_s}
C {lab_pin.sym} 100 600 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=a_ref l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 250 600 0 0 {name=l37 sig_type=std_logic lab=d_in}
C {lab_pin.sym} 320 540 0 1 {name=l38 sig_type=std_logic lab=x_ref}
C {lab_pin.sym} 320 660 0 1 {name=l39 sig_type=std_logic lab=x_s}
C {lab_pin.sym} 400 600 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=m_tail l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -50 900 0 0 {name=l41 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 840 0 1 {name=l42 sig_type=std_logic lab=x_s}
C {lab_pin.sym} 20 960 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 900 0 1 {name=l44 sig_type=std_logic lab=vss}
C {ipin.sym} -600 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -600 20 0 0 {name=p2 lab=d_in}
C {ipin.sym} -600 40 0 0 {name=p3 lab=d_ref}
C {opin.sym} -600 60 0 0 {name=p4 lab=out_in}
C {opin.sym} -600 80 0 0 {name=p5 lab=out_ref}
C {iopin.sym} -600 100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 120 0 0 {name=p7 lab=vss}
