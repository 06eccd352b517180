v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand, q = !(s_n & q_n), 2u against the drawn wiring on q and q_n} -120 -130 0 0 0.3 0.3 {}
T {nand, q_n = !(r_n & q)} -120 170 0 0 0.3 0.3 {}
N -50 0 -20 0 {lab=s_nb}
N 20 30 20 60 {lab=q}
N 20 -30 20 -60 {lab=vdd}
N 20 0 20 -30 {lab=vdd}
N 250 0 280 0 {lab=q_n}
N 320 30 320 60 {lab=q}
N 320 -30 320 -60 {lab=vdd}
N 320 0 320 -30 {lab=vdd}
N 550 0 580 0 {lab=s_nb}
N 620 -30 620 -60 {lab=q}
N 620 30 620 60 {lab=mid_q}
N 620 0 700 0 {lab=vss}
N 850 0 880 0 {lab=q_n}
N 920 -30 920 -60 {lab=mid_q}
N 920 30 920 60 {lab=vss}
N 920 0 920 30 {lab=vss}
N -50 300 -20 300 {lab=r_nb}
N 20 330 20 360 {lab=q_n}
N 20 270 20 240 {lab=vdd}
N 20 300 20 270 {lab=vdd}
N 250 300 280 300 {lab=q}
N 320 330 320 360 {lab=q_n}
N 320 270 320 240 {lab=vdd}
N 320 300 320 270 {lab=vdd}
N 550 300 580 300 {lab=r_nb}
N 620 270 620 240 {lab=q_n}
N 620 330 620 360 {lab=mid_qn}
N 620 300 700 300 {lab=vss}
N 850 300 880 300 {lab=q}
N 920 270 920 240 {lab=mid_qn}
N 920 330 920 360 {lab=vss}
N 920 300 920 330 {lab=vss}
C {ipin.sym} -600 0 0 0 {name=p1 lab=s_n}
C {ipin.sym} -600 20 0 0 {name=p2 lab=r_n}
C {opin.sym} -440 0 0 0 {name=p3 lab=q}
C {opin.sym} -440 20 0 0 {name=p4 lab=q_n}
C {iopin.sym} -280 0 0 0 {name=p5 lab=vdd}
C {iopin.sym} -280 20 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=pa_q l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -50 0 0 0 {name=l7 sig_type=std_logic lab=s_nb}
C {lab_pin.sym} 20 60 0 1 {name=l8 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 -60 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=pb_q l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 250 0 0 0 {name=l10 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 320 60 0 1 {name=l11 sig_type=std_logic lab=q}
C {lab_pin.sym} 320 -60 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=na_q l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 550 0 0 0 {name=l13 sig_type=std_logic lab=s_nb}
C {lab_pin.sym} 620 -60 0 1 {name=l14 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 60 0 1 {name=l15 sig_type=std_logic lab=mid_q}
C {lab_pin.sym} 700 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=nb_q l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 850 0 0 0 {name=l17 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 920 -60 0 1 {name=l18 sig_type=std_logic lab=mid_q}
C {lab_pin.sym} 920 60 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=pa_qn l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -50 300 0 0 {name=l20 sig_type=std_logic lab=r_nb}
C {lab_pin.sym} 20 360 0 1 {name=l21 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 20 240 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=pb_qn l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 250 300 0 0 {name=l23 sig_type=std_logic lab=q}
C {lab_pin.sym} 320 360 0 1 {name=l24 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 320 240 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=na_qn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 550 300 0 0 {name=l26 sig_type=std_logic lab=r_nb}
C {lab_pin.sym} 620 240 0 1 {name=l27 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 620 360 0 1 {name=l28 sig_type=std_logic lab=mid_qn}
C {lab_pin.sym} 700 300 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=nb_qn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 850 300 0 0 {name=l30 sig_type=std_logic lab=q}
C {lab_pin.sym} 920 240 0 1 {name=l31 sig_type=std_logic lab=mid_qn}
C {lab_pin.sym} 920 360 0 1 {name=l32 sig_type=std_logic lab=vss}
T {equal buffers, so the strongarm never sees the latch state} -120 470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=pb1_s l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -50 600 -20 600 {lab=s_n}
C {lab_pin.sym} -50 600 0 0 {name=l9009 sig_type=std_logic lab=s_n}
N 20 630 20 660 {lab=s_x}
C {lab_pin.sym} 20 660 0 1 {name=l9010 sig_type=std_logic lab=s_x}
N 20 570 20 540 {lab=vdd}
C {lab_pin.sym} 20 540 0 1 {name=l9011 sig_type=std_logic lab=vdd}
N 20 600 100 600 {lab=vdd}
C {lab_pin.sym} 100 600 0 1 {name=l9012 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=nb1_s l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 250 600 280 600 {lab=s_n}
C {lab_pin.sym} 250 600 0 0 {name=l9013 sig_type=std_logic lab=s_n}
N 320 570 320 540 {lab=s_x}
C {lab_pin.sym} 320 540 0 1 {name=l9014 sig_type=std_logic lab=s_x}
N 320 630 320 660 {lab=vss}
C {lab_pin.sym} 320 660 0 1 {name=l9015 sig_type=std_logic lab=vss}
N 320 600 400 600 {lab=vss}
C {lab_pin.sym} 400 600 0 1 {name=l9016 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=pb2_s l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 550 600 580 600 {lab=s_x}
C {lab_pin.sym} 550 600 0 0 {name=l9017 sig_type=std_logic lab=s_x}
N 620 630 620 660 {lab=s_nb}
C {lab_pin.sym} 620 660 0 1 {name=l9018 sig_type=std_logic lab=s_nb}
N 620 570 620 540 {lab=vdd}
C {lab_pin.sym} 620 540 0 1 {name=l9019 sig_type=std_logic lab=vdd}
N 620 600 700 600 {lab=vdd}
C {lab_pin.sym} 700 600 0 1 {name=l9020 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=nb2_s l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 850 600 880 600 {lab=s_x}
C {lab_pin.sym} 850 600 0 0 {name=l9021 sig_type=std_logic lab=s_x}
N 920 570 920 540 {lab=s_nb}
C {lab_pin.sym} 920 540 0 1 {name=l9022 sig_type=std_logic lab=s_nb}
N 920 630 920 660 {lab=vss}
C {lab_pin.sym} 920 660 0 1 {name=l9023 sig_type=std_logic lab=vss}
N 920 600 1000 600 {lab=vss}
C {lab_pin.sym} 1000 600 0 1 {name=l9024 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=pb1_r l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -50 900 -20 900 {lab=r_n}
C {lab_pin.sym} -50 900 0 0 {name=l9025 sig_type=std_logic lab=r_n}
N 20 930 20 960 {lab=r_x}
C {lab_pin.sym} 20 960 0 1 {name=l9026 sig_type=std_logic lab=r_x}
N 20 870 20 840 {lab=vdd}
C {lab_pin.sym} 20 840 0 1 {name=l9027 sig_type=std_logic lab=vdd}
N 20 900 100 900 {lab=vdd}
C {lab_pin.sym} 100 900 0 1 {name=l9028 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=nb1_r l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 250 900 280 900 {lab=r_n}
C {lab_pin.sym} 250 900 0 0 {name=l9029 sig_type=std_logic lab=r_n}
N 320 870 320 840 {lab=r_x}
C {lab_pin.sym} 320 840 0 1 {name=l9030 sig_type=std_logic lab=r_x}
N 320 930 320 960 {lab=vss}
C {lab_pin.sym} 320 960 0 1 {name=l9031 sig_type=std_logic lab=vss}
N 320 900 400 900 {lab=vss}
C {lab_pin.sym} 400 900 0 1 {name=l9032 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=pb2_r l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 550 900 580 900 {lab=r_x}
C {lab_pin.sym} 550 900 0 0 {name=l9033 sig_type=std_logic lab=r_x}
N 620 930 620 960 {lab=r_nb}
C {lab_pin.sym} 620 960 0 1 {name=l9034 sig_type=std_logic lab=r_nb}
N 620 870 620 840 {lab=vdd}
C {lab_pin.sym} 620 840 0 1 {name=l9035 sig_type=std_logic lab=vdd}
N 620 900 700 900 {lab=vdd}
C {lab_pin.sym} 700 900 0 1 {name=l9036 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=nb2_r l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 850 900 880 900 {lab=r_x}
C {lab_pin.sym} 850 900 0 0 {name=l9037 sig_type=std_logic lab=r_x}
N 920 870 920 840 {lab=r_nb}
C {lab_pin.sym} 920 840 0 1 {name=l9038 sig_type=std_logic lab=r_nb}
N 920 930 920 960 {lab=vss}
C {lab_pin.sym} 920 960 0 1 {name=l9039 sig_type=std_logic lab=vss}
N 920 900 1000 900 {lab=vss}
C {lab_pin.sym} 1000 900 0 1 {name=l9040 sig_type=std_logic lab=vss}
