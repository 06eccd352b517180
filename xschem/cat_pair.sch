v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2.5 um2 a side for the drift budget, long for a large slice ratio} -120 -130 0 0 0.3 0.3 {}
T {1, 2, 4 units at the main length} 560 -130 0 0 0.3 0.3 {}
T {vin-side slice gate switches, minimum length} -120 170 0 0 0.3 0.3 {}
T {tap-side slice gate switches, minimum length} -120 470 0 0 0.3 0.3 {}
T {unused slice gates tied to s, off whatever s does} -120 770 0 0 0.3 0.3 {}
T {pmos carries the low taps when slow and cold} -120 1070 0 0 0.3 0.3 {}
T {always on, same size for one series resistance} 1160 1070 0 0 0.3 0.3 {}
T {1.5 kohm each, vin gate share of the 100 ohm line} 1840 1070 0 0 0.3 0.3 {}
T {local complements} -120 1470 0 0 0.3 0.3 {}
T {local complements} -120 1770 0 0 0.3 0.3 {}
N -50 0 -20 0 {lab=g_in}
N 20 -30 20 -60 {lab=d_in}
N 20 30 20 60 {lab=s}
N 20 0 100 0 {lab=vss}
N 250 0 280 0 {lab=g_ref}
N 320 -30 320 -60 {lab=d_ref}
N 320 30 320 60 {lab=s}
N 320 0 400 0 {lab=vss}
N 630 0 660 0 {lab=gs_in0}
N 700 -30 700 -60 {lab=d_in}
N 700 30 700 60 {lab=s}
N 700 0 780 0 {lab=vss}
N 930 0 960 0 {lab=gs_in1}
N 1000 -30 1000 -60 {lab=d_in}
N 1000 30 1000 60 {lab=s}
N 1000 0 1080 0 {lab=vss}
N 1230 0 1260 0 {lab=gs_in2}
N 1300 -30 1300 -60 {lab=d_in}
N 1300 30 1300 60 {lab=s}
N 1300 0 1380 0 {lab=vss}
N 1530 0 1560 0 {lab=gs_ref0}
N 1600 -30 1600 -60 {lab=d_ref}
N 1600 30 1600 60 {lab=s}
N 1600 0 1680 0 {lab=vss}
N 1830 0 1860 0 {lab=gs_ref1}
N 1900 -30 1900 -60 {lab=d_ref}
N 1900 30 1900 60 {lab=s}
N 1900 0 1980 0 {lab=vss}
N 2130 0 2160 0 {lab=gs_ref2}
N 2200 -30 2200 -60 {lab=d_ref}
N 2200 30 2200 60 {lab=s}
N 2200 0 2280 0 {lab=vss}
N -50 300 -20 300 {lab=en_in0}
N 20 270 20 240 {lab=g_in}
N 20 330 20 360 {lab=gs_in0}
N 20 300 100 300 {lab=vss}
N 250 300 280 300 {lab=en_in0_b}
N 320 330 320 360 {lab=g_in}
N 320 270 320 240 {lab=gs_in0}
N 320 300 400 300 {lab=vdd}
N 550 300 580 300 {lab=en_in1}
N 620 270 620 240 {lab=g_in}
N 620 330 620 360 {lab=gs_in1}
N 620 300 700 300 {lab=vss}
N 850 300 880 300 {lab=en_in1_b}
N 920 330 920 360 {lab=g_in}
N 920 270 920 240 {lab=gs_in1}
N 920 300 1000 300 {lab=vdd}
N 1150 300 1180 300 {lab=en_in2}
N 1220 270 1220 240 {lab=g_in}
N 1220 330 1220 360 {lab=gs_in2}
N 1220 300 1300 300 {lab=vss}
N 1450 300 1480 300 {lab=en_in2_b}
N 1520 330 1520 360 {lab=g_in}
N 1520 270 1520 240 {lab=gs_in2}
N 1520 300 1600 300 {lab=vdd}
N -50 600 -20 600 {lab=en_ref0}
N 20 570 20 540 {lab=g_ref}
N 20 630 20 660 {lab=gs_ref0}
N 20 600 100 600 {lab=vss}
N 250 600 280 600 {lab=en_ref0_b}
N 320 630 320 660 {lab=g_ref}
N 320 570 320 540 {lab=gs_ref0}
N 320 600 400 600 {lab=vdd}
N 550 600 580 600 {lab=en_ref1}
N 620 570 620 540 {lab=g_ref}
N 620 630 620 660 {lab=gs_ref1}
N 620 600 700 600 {lab=vss}
N 850 600 880 600 {lab=en_ref1_b}
N 920 630 920 660 {lab=g_ref}
N 920 570 920 540 {lab=gs_ref1}
N 920 600 1000 600 {lab=vdd}
N 1150 600 1180 600 {lab=en_ref2}
N 1220 570 1220 540 {lab=g_ref}
N 1220 630 1220 660 {lab=gs_ref2}
N 1220 600 1300 600 {lab=vss}
N 1450 600 1480 600 {lab=en_ref2_b}
N 1520 630 1520 660 {lab=g_ref}
N 1520 570 1520 540 {lab=gs_ref2}
N 1520 600 1600 600 {lab=vdd}
N -50 900 -20 900 {lab=en_in0_b}
N 20 870 20 840 {lab=gs_in0}
N 20 930 20 960 {lab=s}
N 20 900 100 900 {lab=vss}
N 250 900 280 900 {lab=en_in1_b}
N 320 870 320 840 {lab=gs_in1}
N 320 930 320 960 {lab=s}
N 320 900 400 900 {lab=vss}
N 550 900 580 900 {lab=en_in2_b}
N 620 870 620 840 {lab=gs_in2}
N 620 930 620 960 {lab=s}
N 620 900 700 900 {lab=vss}
N 850 900 880 900 {lab=en_ref0_b}
N 920 870 920 840 {lab=gs_ref0}
N 920 930 920 960 {lab=s}
N 920 900 1000 900 {lab=vss}
N 1150 900 1180 900 {lab=en_ref1_b}
N 1220 870 1220 840 {lab=gs_ref1}
N 1220 930 1220 960 {lab=s}
N 1220 900 1300 900 {lab=vss}
N 1450 900 1480 900 {lab=en_ref2_b}
N 1520 870 1520 840 {lab=gs_ref2}
N 1520 930 1520 960 {lab=s}
N 1520 900 1600 900 {lab=vss}
N -50 1200 -20 1200 {lab=cal_b}
N 20 1170 20 1140 {lab=vin}
N 20 1230 20 1260 {lab=g_in}
N 20 1200 100 1200 {lab=vss}
N 250 1200 280 1200 {lab=cal}
N 320 1230 320 1260 {lab=vin}
N 320 1170 320 1140 {lab=g_in}
N 320 1200 400 1200 {lab=vdd}
N 550 1200 580 1200 {lab=cal}
N 620 1170 620 1140 {lab=tap_cal}
N 620 1230 620 1260 {lab=g_in}
N 620 1200 700 1200 {lab=vss}
N 850 1200 880 1200 {lab=cal_b}
N 920 1230 920 1260 {lab=tap_cal}
N 920 1170 920 1140 {lab=g_in}
N 920 1200 1000 1200 {lab=vdd}
N 1230 1200 1260 1200 {lab=vdd}
N 1300 1170 1300 1140 {lab=tap_ref}
N 1300 1230 1300 1260 {lab=g_ref}
N 1300 1200 1380 1200 {lab=vss}
N 1530 1200 1560 1200 {lab=vss}
N 1600 1230 1600 1260 {lab=tap_ref}
N 1600 1170 1600 1140 {lab=g_ref}
N 1600 1200 1680 1200 {lab=vdd}
N 1960 1170 1960 1140 {lab=tap}
N 1960 1230 1960 1260 {lab=tap_ref}
N 1960 1330 1960 1300 {lab=tap}
N 1960 1390 1960 1420 {lab=tap_cal}
N -50 1600 -20 1600 {lab=en_in0}
N 20 1570 20 1540 {lab=en_in0_b}
N 20 1630 20 1660 {lab=vss}
N 20 1600 20 1630 {lab=vss}
N 250 1600 280 1600 {lab=en_in0}
N 320 1630 320 1660 {lab=en_in0_b}
N 320 1570 320 1540 {lab=vdd}
N 320 1600 320 1570 {lab=vdd}
N 550 1600 580 1600 {lab=en_in1}
N 620 1570 620 1540 {lab=en_in1_b}
N 620 1630 620 1660 {lab=vss}
N 620 1600 620 1630 {lab=vss}
N 850 1600 880 1600 {lab=en_in1}
N 920 1630 920 1660 {lab=en_in1_b}
N 920 1570 920 1540 {lab=vdd}
N 920 1600 920 1570 {lab=vdd}
N 1150 1600 1180 1600 {lab=en_in2}
N 1220 1570 1220 1540 {lab=en_in2_b}
N 1220 1630 1220 1660 {lab=vss}
N 1220 1600 1220 1630 {lab=vss}
N 1450 1600 1480 1600 {lab=en_in2}
N 1520 1630 1520 1660 {lab=en_in2_b}
N 1520 1570 1520 1540 {lab=vdd}
N 1520 1600 1520 1570 {lab=vdd}
N 1750 1600 1780 1600 {lab=cal}
N 1820 1570 1820 1540 {lab=cal_b}
N 1820 1630 1820 1660 {lab=vss}
N 1820 1600 1820 1630 {lab=vss}
N 2050 1600 2080 1600 {lab=cal}
N 2120 1630 2120 1660 {lab=cal_b}
N 2120 1570 2120 1540 {lab=vdd}
N 2120 1600 2120 1570 {lab=vdd}
N -50 1900 -20 1900 {lab=en_ref0}
N 20 1870 20 1840 {lab=en_ref0_b}
N 20 1930 20 1960 {lab=vss}
N 20 1900 20 1930 {lab=vss}
N 250 1900 280 1900 {lab=en_ref0}
N 320 1930 320 1960 {lab=en_ref0_b}
N 320 1870 320 1840 {lab=vdd}
N 320 1900 320 1870 {lab=vdd}
N 550 1900 580 1900 {lab=en_ref1}
N 620 1870 620 1840 {lab=en_ref1_b}
N 620 1930 620 1960 {lab=vss}
N 620 1900 620 1930 {lab=vss}
N 850 1900 880 1900 {lab=en_ref1}
N 920 1930 920 1960 {lab=en_ref1_b}
N 920 1870 920 1840 {lab=vdd}
N 920 1900 920 1870 {lab=vdd}
N 1150 1900 1180 1900 {lab=en_ref2}
N 1220 1870 1220 1840 {lab=en_ref2_b}
N 1220 1930 1220 1960 {lab=vss}
N 1220 1900 1220 1930 {lab=vss}
N 1450 1900 1480 1900 {lab=en_ref2}
N 1520 1930 1520 1960 {lab=en_ref2_b}
N 1520 1870 1520 1840 {lab=vdd}
N 1520 1900 1520 1870 {lab=vdd}
C {ipin.sym} -600 0 0 0 {name=p1 lab=vin}
C {ipin.sym} -600 20 0 0 {name=p2 lab=tap}
C {ipin.sym} -600 40 0 0 {name=p3 lab=cal}
C {ipin.sym} -600 60 0 0 {name=p4 lab=en_in0}
C {ipin.sym} -600 80 0 0 {name=p5 lab=en_in1}
C {ipin.sym} -600 100 0 0 {name=p6 lab=en_in2}
C {ipin.sym} -600 120 0 0 {name=p7 lab=en_ref0}
C {ipin.sym} -600 140 0 0 {name=p8 lab=en_ref1}
C {ipin.sym} -600 160 0 0 {name=p9 lab=en_ref2}
C {opin.sym} -440 0 0 0 {name=p10 lab=d_in}
C {opin.sym} -440 20 0 0 {name=p11 lab=d_ref}
C {iopin.sym} -280 0 0 0 {name=p12 lab=s}
C {iopin.sym} -280 20 0 0 {name=p13 lab=vdd}
C {iopin.sym} -280 40 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=m_in l=0.6u w=4.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -50 0 0 0 {name=l15 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 20 -60 0 1 {name=l16 sig_type=std_logic lab=d_in}
C {lab_pin.sym} 20 60 0 1 {name=l17 sig_type=std_logic lab=s}
C {lab_pin.sym} 100 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=m_ref l=0.6u w=4.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 250 0 0 0 {name=l19 sig_type=std_logic lab=g_ref}
C {lab_pin.sym} 320 -60 0 1 {name=l20 sig_type=std_logic lab=d_ref}
C {lab_pin.sym} 320 60 0 1 {name=l21 sig_type=std_logic lab=s}
C {lab_pin.sym} 400 0 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=s_in0 l=0.6u w=\{wu\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 630 0 0 0 {name=l23 sig_type=std_logic lab=gs_in0}
C {lab_pin.sym} 700 -60 0 1 {name=l24 sig_type=std_logic lab=d_in}
C {lab_pin.sym} 700 60 0 1 {name=l25 sig_type=std_logic lab=s}
C {lab_pin.sym} 780 0 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 0 0 0 {name=s_in1 l=0.6u w=\{2*wu\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 930 0 0 0 {name=l27 sig_type=std_logic lab=gs_in1}
C {lab_pin.sym} 1000 -60 0 1 {name=l28 sig_type=std_logic lab=d_in}
C {lab_pin.sym} 1000 60 0 1 {name=l29 sig_type=std_logic lab=s}
C {lab_pin.sym} 1080 0 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=s_in2 l=0.6u w=\{4*wu\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 0 0 0 {name=l31 sig_type=std_logic lab=gs_in2}
C {lab_pin.sym} 1300 -60 0 1 {name=l32 sig_type=std_logic lab=d_in}
C {lab_pin.sym} 1300 60 0 1 {name=l33 sig_type=std_logic lab=s}
C {lab_pin.sym} 1380 0 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 0 0 0 {name=s_ref0 l=0.6u w=\{wu\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1530 0 0 0 {name=l35 sig_type=std_logic lab=gs_ref0}
C {lab_pin.sym} 1600 -60 0 1 {name=l36 sig_type=std_logic lab=d_ref}
C {lab_pin.sym} 1600 60 0 1 {name=l37 sig_type=std_logic lab=s}
C {lab_pin.sym} 1680 0 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 0 0 0 {name=s_ref1 l=0.6u w=\{2*wu\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1830 0 0 0 {name=l39 sig_type=std_logic lab=gs_ref1}
C {lab_pin.sym} 1900 -60 0 1 {name=l40 sig_type=std_logic lab=d_ref}
C {lab_pin.sym} 1900 60 0 1 {name=l41 sig_type=std_logic lab=s}
C {lab_pin.sym} 1980 0 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 0 0 0 {name=s_ref2 l=0.6u w=\{4*wu\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2130 0 0 0 {name=l43 sig_type=std_logic lab=gs_ref2}
C {lab_pin.sym} 2200 -60 0 1 {name=l44 sig_type=std_logic lab=d_ref}
C {lab_pin.sym} 2200 60 0 1 {name=l45 sig_type=std_logic lab=s}
C {lab_pin.sym} 2280 0 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=tn_in0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -50 300 0 0 {name=l47 sig_type=std_logic lab=en_in0}
C {lab_pin.sym} 20 240 0 1 {name=l48 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 20 360 0 1 {name=l49 sig_type=std_logic lab=gs_in0}
C {lab_pin.sym} 100 300 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=tp_in0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 250 300 0 0 {name=l51 sig_type=std_logic lab=en_in0_b}
C {lab_pin.sym} 320 360 0 1 {name=l52 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 320 240 0 1 {name=l53 sig_type=std_logic lab=gs_in0}
C {lab_pin.sym} 400 300 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=tn_in1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 550 300 0 0 {name=l55 sig_type=std_logic lab=en_in1}
C {lab_pin.sym} 620 240 0 1 {name=l56 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 620 360 0 1 {name=l57 sig_type=std_logic lab=gs_in1}
C {lab_pin.sym} 700 300 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=tp_in1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 850 300 0 0 {name=l59 sig_type=std_logic lab=en_in1_b}
C {lab_pin.sym} 920 360 0 1 {name=l60 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 920 240 0 1 {name=l61 sig_type=std_logic lab=gs_in1}
C {lab_pin.sym} 1000 300 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=tn_in2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1150 300 0 0 {name=l63 sig_type=std_logic lab=en_in2}
C {lab_pin.sym} 1220 240 0 1 {name=l64 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 1220 360 0 1 {name=l65 sig_type=std_logic lab=gs_in2}
C {lab_pin.sym} 1300 300 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=tp_in2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1450 300 0 0 {name=l67 sig_type=std_logic lab=en_in2_b}
C {lab_pin.sym} 1520 360 0 1 {name=l68 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 1520 240 0 1 {name=l69 sig_type=std_logic lab=gs_in2}
C {lab_pin.sym} 1600 300 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=tn_ref0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -50 600 0 0 {name=l71 sig_type=std_logic lab=en_ref0}
C {lab_pin.sym} 20 540 0 1 {name=l72 sig_type=std_logic lab=g_ref}
C {lab_pin.sym} 20 660 0 1 {name=l73 sig_type=std_logic lab=gs_ref0}
C {lab_pin.sym} 100 600 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=tp_ref0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 250 600 0 0 {name=l75 sig_type=std_logic lab=en_ref0_b}
C {lab_pin.sym} 320 660 0 1 {name=l76 sig_type=std_logic lab=g_ref}
C {lab_pin.sym} 320 540 0 1 {name=l77 sig_type=std_logic lab=gs_ref0}
C {lab_pin.sym} 400 600 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=tn_ref1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 550 600 0 0 {name=l79 sig_type=std_logic lab=en_ref1}
C {lab_pin.sym} 620 540 0 1 {name=l80 sig_type=std_logic lab=g_ref}
C {lab_pin.sym} 620 660 0 1 {name=l81 sig_type=std_logic lab=gs_ref1}
C {lab_pin.sym} 700 600 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=tp_ref1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 850 600 0 0 {name=l83 sig_type=std_logic lab=en_ref1_b}
C {lab_pin.sym} 920 660 0 1 {name=l84 sig_type=std_logic lab=g_ref}
C {lab_pin.sym} 920 540 0 1 {name=l85 sig_type=std_logic lab=gs_ref1}
C {lab_pin.sym} 1000 600 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=tn_ref2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1150 600 0 0 {name=l87 sig_type=std_logic lab=en_ref2}
C {lab_pin.sym} 1220 540 0 1 {name=l88 sig_type=std_logic lab=g_ref}
C {lab_pin.sym} 1220 660 0 1 {name=l89 sig_type=std_logic lab=gs_ref2}
C {lab_pin.sym} 1300 600 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=tp_ref2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1450 600 0 0 {name=l91 sig_type=std_logic lab=en_ref2_b}
C {lab_pin.sym} 1520 660 0 1 {name=l92 sig_type=std_logic lab=g_ref}
C {lab_pin.sym} 1520 540 0 1 {name=l93 sig_type=std_logic lab=gs_ref2}
C {lab_pin.sym} 1600 600 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=k_in0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -50 900 0 0 {name=l95 sig_type=std_logic lab=en_in0_b}
C {lab_pin.sym} 20 840 0 1 {name=l96 sig_type=std_logic lab=gs_in0}
C {lab_pin.sym} 20 960 0 1 {name=l97 sig_type=std_logic lab=s}
C {lab_pin.sym} 100 900 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=k_in1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 250 900 0 0 {name=l99 sig_type=std_logic lab=en_in1_b}
C {lab_pin.sym} 320 840 0 1 {name=l100 sig_type=std_logic lab=gs_in1}
C {lab_pin.sym} 320 960 0 1 {name=l101 sig_type=std_logic lab=s}
C {lab_pin.sym} 400 900 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=k_in2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 550 900 0 0 {name=l103 sig_type=std_logic lab=en_in2_b}
C {lab_pin.sym} 620 840 0 1 {name=l104 sig_type=std_logic lab=gs_in2}
C {lab_pin.sym} 620 960 0 1 {name=l105 sig_type=std_logic lab=s}
C {lab_pin.sym} 700 900 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=k_ref0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 850 900 0 0 {name=l107 sig_type=std_logic lab=en_ref0_b}
C {lab_pin.sym} 920 840 0 1 {name=l108 sig_type=std_logic lab=gs_ref0}
C {lab_pin.sym} 920 960 0 1 {name=l109 sig_type=std_logic lab=s}
C {lab_pin.sym} 1000 900 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=k_ref1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1150 900 0 0 {name=l111 sig_type=std_logic lab=en_ref1_b}
C {lab_pin.sym} 1220 840 0 1 {name=l112 sig_type=std_logic lab=gs_ref1}
C {lab_pin.sym} 1220 960 0 1 {name=l113 sig_type=std_logic lab=s}
C {lab_pin.sym} 1300 900 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=k_ref2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1450 900 0 0 {name=l115 sig_type=std_logic lab=en_ref2_b}
C {lab_pin.sym} 1520 840 0 1 {name=l116 sig_type=std_logic lab=gs_ref2}
C {lab_pin.sym} 1520 960 0 1 {name=l117 sig_type=std_logic lab=s}
C {lab_pin.sym} 1600 900 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=mn_vin l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -50 1200 0 0 {name=l119 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 20 1140 0 1 {name=l120 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 1260 0 1 {name=l121 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 100 1200 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=mp_vin l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 250 1200 0 0 {name=l123 sig_type=std_logic lab=cal}
C {lab_pin.sym} 320 1260 0 1 {name=l124 sig_type=std_logic lab=vin}
C {lab_pin.sym} 320 1140 0 1 {name=l125 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 400 1200 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=mn_cal l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 550 1200 0 0 {name=l127 sig_type=std_logic lab=cal}
C {lab_pin.sym} 620 1140 0 1 {name=l128 sig_type=std_logic lab=tap_cal}
C {lab_pin.sym} 620 1260 0 1 {name=l129 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 700 1200 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=mp_cal l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 850 1200 0 0 {name=l131 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 920 1260 0 1 {name=l132 sig_type=std_logic lab=tap_cal}
C {lab_pin.sym} 920 1140 0 1 {name=l133 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 1000 1200 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1200 0 0 {name=mn_tap l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 1200 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1140 0 1 {name=l136 sig_type=std_logic lab=tap_ref}
C {lab_pin.sym} 1300 1260 0 1 {name=l137 sig_type=std_logic lab=g_ref}
C {lab_pin.sym} 1380 1200 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 1200 0 0 {name=mp_tap l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1530 1200 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 1260 0 1 {name=l140 sig_type=std_logic lab=tap_ref}
C {lab_pin.sym} 1600 1140 0 1 {name=l141 sig_type=std_logic lab=g_ref}
C {lab_pin.sym} 1680 1200 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1960 1200 0 0 {name=r_ref w=0.5u l=2.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 1140 0 1 {name=l143 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1960 1260 0 1 {name=l144 sig_type=std_logic lab=tap_ref}
C {sg13g2_pr/rppd.sym} 1960 1360 0 0 {name=r_cal w=0.5u l=2.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 1300 0 1 {name=l145 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1960 1420 0 1 {name=l146 sig_type=std_logic lab=tap_cal}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=in0n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -50 1600 0 0 {name=l147 sig_type=std_logic lab=en_in0}
C {lab_pin.sym} 20 1540 0 1 {name=l148 sig_type=std_logic lab=en_in0_b}
C {lab_pin.sym} 20 1660 0 1 {name=l149 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=in0p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 250 1600 0 0 {name=l150 sig_type=std_logic lab=en_in0}
C {lab_pin.sym} 320 1660 0 1 {name=l151 sig_type=std_logic lab=en_in0_b}
C {lab_pin.sym} 320 1540 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=in1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 550 1600 0 0 {name=l153 sig_type=std_logic lab=en_in1}
C {lab_pin.sym} 620 1540 0 1 {name=l154 sig_type=std_logic lab=en_in1_b}
C {lab_pin.sym} 620 1660 0 1 {name=l155 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1600 0 0 {name=in1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 850 1600 0 0 {name=l156 sig_type=std_logic lab=en_in1}
C {lab_pin.sym} 920 1660 0 1 {name=l157 sig_type=std_logic lab=en_in1_b}
C {lab_pin.sym} 920 1540 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=in2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1150 1600 0 0 {name=l159 sig_type=std_logic lab=en_in2}
C {lab_pin.sym} 1220 1540 0 1 {name=l160 sig_type=std_logic lab=en_in2_b}
C {lab_pin.sym} 1220 1660 0 1 {name=l161 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=in2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1450 1600 0 0 {name=l162 sig_type=std_logic lab=en_in2}
C {lab_pin.sym} 1520 1660 0 1 {name=l163 sig_type=std_logic lab=en_in2_b}
C {lab_pin.sym} 1520 1540 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1600 0 0 {name=icn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1750 1600 0 0 {name=l165 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1820 1540 0 1 {name=l166 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 1820 1660 0 1 {name=l167 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1600 0 0 {name=icp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2050 1600 0 0 {name=l168 sig_type=std_logic lab=cal}
C {lab_pin.sym} 2120 1660 0 1 {name=l169 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 2120 1540 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=ir0n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -50 1900 0 0 {name=l171 sig_type=std_logic lab=en_ref0}
C {lab_pin.sym} 20 1840 0 1 {name=l172 sig_type=std_logic lab=en_ref0_b}
C {lab_pin.sym} 20 1960 0 1 {name=l173 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1900 0 0 {name=ir0p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 250 1900 0 0 {name=l174 sig_type=std_logic lab=en_ref0}
C {lab_pin.sym} 320 1960 0 1 {name=l175 sig_type=std_logic lab=en_ref0_b}
C {lab_pin.sym} 320 1840 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1900 0 0 {name=ir1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 550 1900 0 0 {name=l177 sig_type=std_logic lab=en_ref1}
C {lab_pin.sym} 620 1840 0 1 {name=l178 sig_type=std_logic lab=en_ref1_b}
C {lab_pin.sym} 620 1960 0 1 {name=l179 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1900 0 0 {name=ir1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 850 1900 0 0 {name=l180 sig_type=std_logic lab=en_ref1}
C {lab_pin.sym} 920 1960 0 1 {name=l181 sig_type=std_logic lab=en_ref1_b}
C {lab_pin.sym} 920 1840 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1900 0 0 {name=ir2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1150 1900 0 0 {name=l183 sig_type=std_logic lab=en_ref2}
C {lab_pin.sym} 1220 1840 0 1 {name=l184 sig_type=std_logic lab=en_ref2_b}
C {lab_pin.sym} 1220 1960 0 1 {name=l185 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1900 0 0 {name=ir2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1450 1900 0 0 {name=l186 sig_type=std_logic lab=en_ref2}
C {lab_pin.sym} 1520 1960 0 1 {name=l187 sig_type=std_logic lab=en_ref2_b}
C {lab_pin.sym} 1520 1840 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {off dummy, so both gates carry one off switch} 1160 1370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1500 0 0 {name=dn_tap l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1230 1500 1260 1500 {lab=vss}
C {lab_pin.sym} 1230 1500 0 0 {name=l9001 sig_type=std_logic lab=vss}
N 1300 1470 1300 1440 {lab=tap_ref}
C {lab_pin.sym} 1300 1440 0 1 {name=l9002 sig_type=std_logic lab=tap_ref}
N 1300 1530 1300 1560 {lab=g_ref}
C {lab_pin.sym} 1300 1560 0 1 {name=l9003 sig_type=std_logic lab=g_ref}
N 1300 1500 1380 1500 {lab=vss}
C {lab_pin.sym} 1380 1500 0 1 {name=l9004 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 1500 0 0 {name=dp_tap l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1530 1500 1560 1500 {lab=vdd}
C {lab_pin.sym} 1530 1500 0 0 {name=l9005 sig_type=std_logic lab=vdd}
N 1600 1530 1600 1560 {lab=g_ref}
C {lab_pin.sym} 1600 1560 0 1 {name=l9006 sig_type=std_logic lab=g_ref}
N 1600 1470 1600 1440 {lab=tap_ref}
C {lab_pin.sym} 1600 1440 0 1 {name=l9007 sig_type=std_logic lab=tap_ref}
N 1600 1500 1680 1500 {lab=vdd}
C {lab_pin.sym} 1680 1500 0 1 {name=l9008 sig_type=std_logic lab=vdd}
