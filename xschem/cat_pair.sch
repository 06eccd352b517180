v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {main devices, 28 unit fingers of 0.6/0.6 um, one finger is the unit slice} -120 -130 0 0 0.3 0.3 {}
N -50 0 -20 0 {lab=g_in}
N 20 -30 20 -60 {lab=d_in}
N 20 30 20 60 {lab=sp}
N 20 0 100 0 {lab=vss}
N 250 0 280 0 {lab=g_ref}
N 320 -30 320 -60 {lab=d_ref}
N 320 30 320 60 {lab=sp}
N 320 0 400 0 {lab=vss}
T {slices of 1, 2 and 4 unit fingers, so slice and main share one threshold} -120 170 0 0 0.3 0.3 {}
N -50 300 -20 300 {lab=gs_in0}
N 20 270 20 240 {lab=d_in}
N 20 330 20 360 {lab=sp}
N 20 300 100 300 {lab=vss}
N 250 300 280 300 {lab=gs_in1}
N 320 270 320 240 {lab=d_in}
N 320 330 320 360 {lab=sp}
N 320 300 400 300 {lab=vss}
N 550 300 580 300 {lab=gs_in2}
N 620 270 620 240 {lab=d_in}
N 620 330 620 360 {lab=sp}
N 620 300 700 300 {lab=vss}
N 850 300 880 300 {lab=gs_ref0}
N 920 270 920 240 {lab=d_ref}
N 920 330 920 360 {lab=sp}
N 920 300 1000 300 {lab=vss}
N 1150 300 1180 300 {lab=gs_ref1}
N 1220 270 1220 240 {lab=d_ref}
N 1220 330 1220 360 {lab=sp}
N 1220 300 1300 300 {lab=vss}
N 1450 300 1480 300 {lab=gs_ref2}
N 1520 270 1520 240 {lab=d_ref}
N 1520 330 1520 360 {lab=sp}
N 1520 300 1600 300 {lab=vss}
T {vin-side slice switches, scaled with the weight, fingers of 1.5 um (nmos) and 2 um (pmos);
at these widths an enabled slice's gate stays within 1 mV of its main gate while the
StrongARM kicks, where a tenth of them left it 7.4 mV off at ff_1v32_m40} -120 470 0 0 0.3 0.3 {}
N -50 600 -20 600 {lab=en_in0}
N 20 570 20 540 {lab=g_in}
N 20 630 20 660 {lab=gs_in0}
N 20 600 100 600 {lab=vss}
N 250 600 280 600 {lab=en_in0_b}
N 320 570 320 540 {lab=gs_in0}
N 320 630 320 660 {lab=g_in}
N 320 600 400 600 {lab=vdd}
N 550 600 580 600 {lab=en_in1}
N 620 570 620 540 {lab=g_in}
N 620 630 620 660 {lab=gs_in1}
N 620 600 700 600 {lab=vss}
N 850 600 880 600 {lab=en_in1_b}
N 920 570 920 540 {lab=gs_in1}
N 920 630 920 660 {lab=g_in}
N 920 600 1000 600 {lab=vdd}
N 1150 600 1180 600 {lab=en_in2}
N 1220 570 1220 540 {lab=g_in}
N 1220 630 1220 660 {lab=gs_in2}
N 1220 600 1300 600 {lab=vss}
N 1450 600 1480 600 {lab=en_in2_b}
N 1520 570 1520 540 {lab=gs_in2}
N 1520 630 1520 660 {lab=g_in}
N 1520 600 1600 600 {lab=vdd}
T {tap-side slice switches} -120 770 0 0 0.3 0.3 {}
N -50 900 -20 900 {lab=en_ref0}
N 20 870 20 840 {lab=g_ref}
N 20 930 20 960 {lab=gs_ref0}
N 20 900 100 900 {lab=vss}
N 250 900 280 900 {lab=en_ref0_b}
N 320 870 320 840 {lab=gs_ref0}
N 320 930 320 960 {lab=g_ref}
N 320 900 400 900 {lab=vdd}
N 550 900 580 900 {lab=en_ref1}
N 620 870 620 840 {lab=g_ref}
N 620 930 620 960 {lab=gs_ref1}
N 620 900 700 900 {lab=vss}
N 850 900 880 900 {lab=en_ref1_b}
N 920 870 920 840 {lab=gs_ref1}
N 920 930 920 960 {lab=g_ref}
N 920 900 1000 900 {lab=vdd}
N 1150 900 1180 900 {lab=en_ref2}
N 1220 870 1220 840 {lab=g_ref}
N 1220 930 1220 960 {lab=gs_ref2}
N 1220 900 1300 900 {lab=vss}
N 1450 900 1480 900 {lab=en_ref2_b}
N 1520 870 1520 840 {lab=gs_ref2}
N 1520 930 1520 960 {lab=g_ref}
N 1520 900 1600 900 {lab=vdd}
T {unused slice gates held at the source node. The pmos carries the top taps, where
sp sits so high that the nmos alone left a switched-off slice on for a microsecond} -120 1070 0 0 0.3 0.3 {}
N -50 1200 -20 1200 {lab=en_in0_b}
N 20 1170 20 1140 {lab=gs_in0}
N 20 1230 20 1260 {lab=sp}
N 20 1200 100 1200 {lab=vss}
N 250 1200 280 1200 {lab=en_in1_b}
N 320 1170 320 1140 {lab=gs_in1}
N 320 1230 320 1260 {lab=sp}
N 320 1200 400 1200 {lab=vss}
N 550 1200 580 1200 {lab=en_in2_b}
N 620 1170 620 1140 {lab=gs_in2}
N 620 1230 620 1260 {lab=sp}
N 620 1200 700 1200 {lab=vss}
N 850 1200 880 1200 {lab=en_ref0_b}
N 920 1170 920 1140 {lab=gs_ref0}
N 920 1230 920 1260 {lab=sp}
N 920 1200 1000 1200 {lab=vss}
N 1150 1200 1180 1200 {lab=en_ref1_b}
N 1220 1170 1220 1140 {lab=gs_ref1}
N 1220 1230 1220 1260 {lab=sp}
N 1220 1200 1300 1200 {lab=vss}
N 1450 1200 1480 1200 {lab=en_ref2_b}
N 1520 1170 1520 1140 {lab=gs_ref2}
N 1520 1230 1520 1260 {lab=sp}
N 1520 1200 1600 1200 {lab=vss}
T {input mux, pmos carries the low taps when slow and cold; at 8 um it set tap 1's
sampling instant 0.27 ns ahead of tap 15 at ss_1v08_m40, and 24 um 0.11 ns until the
tenfold slice switches loaded the gates (0.13 ns); 36 um takes back about 0.03 ns} -120 1370 0 0 0.3 0.3 {}
N -50 1500 -20 1500 {lab=cal_b}
N 20 1470 20 1440 {lab=vin}
N 20 1530 20 1560 {lab=g_in}
N 20 1500 100 1500 {lab=vss}
N 250 1500 280 1500 {lab=cal}
N 320 1470 320 1440 {lab=g_in}
N 320 1530 320 1560 {lab=vin}
N 320 1500 400 1500 {lab=vdd}
N 550 1500 580 1500 {lab=cal}
N 620 1470 620 1440 {lab=tap}
N 620 1530 620 1560 {lab=g_in}
N 620 1500 700 1500 {lab=vss}
N 850 1500 880 1500 {lab=cal_b}
N 920 1470 920 1440 {lab=g_in}
N 920 1530 920 1560 {lab=tap}
N 920 1500 1000 1500 {lab=vdd}
T {tap side always on, plus an off copy for the same gate load} -120 1670 0 0 0.3 0.3 {}
N -50 1800 -20 1800 {lab=vdd}
N 20 1770 20 1740 {lab=tap}
N 20 1830 20 1860 {lab=g_ref}
N 20 1800 100 1800 {lab=vss}
N 250 1800 280 1800 {lab=vss}
N 320 1770 320 1740 {lab=g_ref}
N 320 1830 320 1860 {lab=tap}
N 320 1800 400 1800 {lab=vdd}
N 550 1800 580 1800 {lab=vss}
N 620 1770 620 1740 {lab=tap}
N 620 1830 620 1860 {lab=g_ref}
N 620 1800 700 1800 {lab=vss}
N 850 1800 880 1800 {lab=vdd}
N 920 1770 920 1740 {lab=g_ref}
N 920 1830 920 1860 {lab=tap}
N 920 1800 1000 1800 {lab=vdd}
T {tail mirror 4:1, long for a flat current over the taps} -120 1970 0 0 0.3 0.3 {}
N -50 2100 -20 2100 {lab=nbias}
N 20 2070 20 2040 {lab=sp}
N 20 2130 20 2160 {lab=vss}
N 20 2100 100 2100 {lab=vss}
N 250 2100 280 2100 {lab=nbias}
N 320 2070 320 2040 {lab=nbias}
N 320 2130 320 2160 {lab=vss}
N 320 2100 400 2100 {lab=vss}
N 550 2100 580 2100 {lab=vss}
N 620 2070 620 2040 {lab=vdd}
N 620 2130 620 2160 {lab=nbias}
N 620 2100 700 2100 {lab=vdd}
T {triode loads, short so the outputs forget the kick within the reset phase; 1.2 um keeps
the gain that divides the latch's offset, which 2.4 um halved} -120 2270 0 0 0.3 0.3 {}
N -50 2400 -20 2400 {lab=vss}
N 20 2370 20 2340 {lab=vdd}
N 20 2430 20 2460 {lab=d_in}
N 20 2400 100 2400 {lab=vdd}
N 250 2400 280 2400 {lab=vss}
N 320 2370 320 2340 {lab=vdd}
N 320 2430 320 2460 {lab=d_ref}
N 320 2400 400 2400 {lab=vdd}
T {local complements} -120 2570 0 0 0.3 0.3 {}
N -50 2700 -20 2700 {lab=en_in0}
N 20 2670 20 2640 {lab=en_in0_b}
N 20 2730 20 2760 {lab=vss}
N 20 2700 100 2700 {lab=vss}
N 250 2700 280 2700 {lab=en_in0}
N 320 2670 320 2640 {lab=vdd}
N 320 2730 320 2760 {lab=en_in0_b}
N 320 2700 400 2700 {lab=vdd}
N 550 2700 580 2700 {lab=en_in1}
N 620 2670 620 2640 {lab=en_in1_b}
N 620 2730 620 2760 {lab=vss}
N 620 2700 700 2700 {lab=vss}
N 850 2700 880 2700 {lab=en_in1}
N 920 2670 920 2640 {lab=vdd}
N 920 2730 920 2760 {lab=en_in1_b}
N 920 2700 1000 2700 {lab=vdd}
N 1150 2700 1180 2700 {lab=en_in2}
N 1220 2670 1220 2640 {lab=en_in2_b}
N 1220 2730 1220 2760 {lab=vss}
N 1220 2700 1300 2700 {lab=vss}
N 1450 2700 1480 2700 {lab=en_in2}
N 1520 2670 1520 2640 {lab=vdd}
N 1520 2730 1520 2760 {lab=en_in2_b}
N 1520 2700 1600 2700 {lab=vdd}
T {local complements} -120 2870 0 0 0.3 0.3 {}
N -50 3000 -20 3000 {lab=en_ref0}
N 20 2970 20 2940 {lab=en_ref0_b}
N 20 3030 20 3060 {lab=vss}
N 20 3000 100 3000 {lab=vss}
N 250 3000 280 3000 {lab=en_ref0}
N 320 2970 320 2940 {lab=vdd}
N 320 3030 320 3060 {lab=en_ref0_b}
N 320 3000 400 3000 {lab=vdd}
N 550 3000 580 3000 {lab=en_ref1}
N 620 2970 620 2940 {lab=en_ref1_b}
N 620 3030 620 3060 {lab=vss}
N 620 3000 700 3000 {lab=vss}
N 850 3000 880 3000 {lab=en_ref1}
N 920 2970 920 2940 {lab=vdd}
N 920 3030 920 3060 {lab=en_ref1_b}
N 920 3000 1000 3000 {lab=vdd}
N 1150 3000 1180 3000 {lab=en_ref2}
N 1220 2970 1220 2940 {lab=en_ref2_b}
N 1220 3030 1220 3060 {lab=vss}
N 1220 3000 1300 3000 {lab=vss}
N 1450 3000 1480 3000 {lab=en_ref2}
N 1520 2970 1520 2940 {lab=vdd}
N 1520 3030 1520 3060 {lab=en_ref2_b}
N 1520 3000 1600 3000 {lab=vdd}
N 1750 3000 1780 3000 {lab=cal}
N 1820 2970 1820 2940 {lab=cal_b}
N 1820 3030 1820 3060 {lab=vss}
N 1820 3000 1900 3000 {lab=vss}
N 2050 3000 2080 3000 {lab=cal}
N 2120 2970 2120 2940 {lab=vdd}
N 2120 3030 2120 3060 {lab=cal_b}
N 2120 3000 2200 3000 {lab=vdd}
N 1750 1200 1780 1200 {lab=en_in0}
N 1820 1170 1820 1140 {lab=gs_in0}
N 1820 1230 1820 1260 {lab=sp}
N 1820 1200 1900 1200 {lab=vdd}
N 2050 1200 2080 1200 {lab=en_in1}
N 2120 1170 2120 1140 {lab=gs_in1}
N 2120 1230 2120 1260 {lab=sp}
N 2120 1200 2200 1200 {lab=vdd}
N 2350 1200 2380 1200 {lab=en_in2}
N 2420 1170 2420 1140 {lab=gs_in2}
N 2420 1230 2420 1260 {lab=sp}
N 2420 1200 2500 1200 {lab=vdd}
N 2650 1200 2680 1200 {lab=en_ref0}
N 2720 1170 2720 1140 {lab=gs_ref0}
N 2720 1230 2720 1260 {lab=sp}
N 2720 1200 2800 1200 {lab=vdd}
N 2950 1200 2980 1200 {lab=en_ref1}
N 3020 1170 3020 1140 {lab=gs_ref1}
N 3020 1230 3020 1260 {lab=sp}
N 3020 1200 3100 1200 {lab=vdd}
N 3250 1200 3280 1200 {lab=en_ref2}
N 3320 1170 3320 1140 {lab=gs_ref2}
N 3320 1230 3320 1260 {lab=sp}
N 3320 1200 3400 1200 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=m_in l=0.6u w=16.8u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -50 0 0 0 {name=l1 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 20 -60 0 1 {name=l2 sig_type=std_logic lab=d_in}
C {lab_pin.sym} 20 60 0 1 {name=l3 sig_type=std_logic lab=sp}
C {lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=m_ref l=0.6u w=16.8u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 250 0 0 0 {name=l5 sig_type=std_logic lab=g_ref}
C {lab_pin.sym} 320 -60 0 1 {name=l6 sig_type=std_logic lab=d_ref}
C {lab_pin.sym} 320 60 0 1 {name=l7 sig_type=std_logic lab=sp}
C {lab_pin.sym} 400 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=s_in0 l=0.6u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -50 300 0 0 {name=l9 sig_type=std_logic lab=gs_in0}
C {lab_pin.sym} 20 240 0 1 {name=l10 sig_type=std_logic lab=d_in}
C {lab_pin.sym} 20 360 0 1 {name=l11 sig_type=std_logic lab=sp}
C {lab_pin.sym} 100 300 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=s_in1 l=0.6u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 250 300 0 0 {name=l13 sig_type=std_logic lab=gs_in1}
C {lab_pin.sym} 320 240 0 1 {name=l14 sig_type=std_logic lab=d_in}
C {lab_pin.sym} 320 360 0 1 {name=l15 sig_type=std_logic lab=sp}
C {lab_pin.sym} 400 300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=s_in2 l=0.6u w=2.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 550 300 0 0 {name=l17 sig_type=std_logic lab=gs_in2}
C {lab_pin.sym} 620 240 0 1 {name=l18 sig_type=std_logic lab=d_in}
C {lab_pin.sym} 620 360 0 1 {name=l19 sig_type=std_logic lab=sp}
C {lab_pin.sym} 700 300 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=s_ref0 l=0.6u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 850 300 0 0 {name=l21 sig_type=std_logic lab=gs_ref0}
C {lab_pin.sym} 920 240 0 1 {name=l22 sig_type=std_logic lab=d_ref}
C {lab_pin.sym} 920 360 0 1 {name=l23 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1000 300 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=s_ref1 l=0.6u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1150 300 0 0 {name=l25 sig_type=std_logic lab=gs_ref1}
C {lab_pin.sym} 1220 240 0 1 {name=l26 sig_type=std_logic lab=d_ref}
C {lab_pin.sym} 1220 360 0 1 {name=l27 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1300 300 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=s_ref2 l=0.6u w=2.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1450 300 0 0 {name=l29 sig_type=std_logic lab=gs_ref2}
C {lab_pin.sym} 1520 240 0 1 {name=l30 sig_type=std_logic lab=d_ref}
C {lab_pin.sym} 1520 360 0 1 {name=l31 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1600 300 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=tn_in0 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -50 600 0 0 {name=l33 sig_type=std_logic lab=en_in0}
C {lab_pin.sym} 20 540 0 1 {name=l34 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 20 660 0 1 {name=l35 sig_type=std_logic lab=gs_in0}
C {lab_pin.sym} 100 600 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=tp_in0 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 250 600 0 0 {name=l37 sig_type=std_logic lab=en_in0_b}
C {lab_pin.sym} 320 540 0 1 {name=l38 sig_type=std_logic lab=gs_in0}
C {lab_pin.sym} 320 660 0 1 {name=l39 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 400 600 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=tn_in1 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 550 600 0 0 {name=l41 sig_type=std_logic lab=en_in1}
C {lab_pin.sym} 620 540 0 1 {name=l42 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 620 660 0 1 {name=l43 sig_type=std_logic lab=gs_in1}
C {lab_pin.sym} 700 600 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=tp_in1 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 850 600 0 0 {name=l45 sig_type=std_logic lab=en_in1_b}
C {lab_pin.sym} 920 540 0 1 {name=l46 sig_type=std_logic lab=gs_in1}
C {lab_pin.sym} 920 660 0 1 {name=l47 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 1000 600 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=tn_in2 l=0.13u w=12u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1150 600 0 0 {name=l49 sig_type=std_logic lab=en_in2}
C {lab_pin.sym} 1220 540 0 1 {name=l50 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 1220 660 0 1 {name=l51 sig_type=std_logic lab=gs_in2}
C {lab_pin.sym} 1300 600 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=tp_in2 l=0.13u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1450 600 0 0 {name=l53 sig_type=std_logic lab=en_in2_b}
C {lab_pin.sym} 1520 540 0 1 {name=l54 sig_type=std_logic lab=gs_in2}
C {lab_pin.sym} 1520 660 0 1 {name=l55 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 1600 600 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=tn_ref0 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -50 900 0 0 {name=l57 sig_type=std_logic lab=en_ref0}
C {lab_pin.sym} 20 840 0 1 {name=l58 sig_type=std_logic lab=g_ref}
C {lab_pin.sym} 20 960 0 1 {name=l59 sig_type=std_logic lab=gs_ref0}
C {lab_pin.sym} 100 900 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=tp_ref0 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 250 900 0 0 {name=l61 sig_type=std_logic lab=en_ref0_b}
C {lab_pin.sym} 320 840 0 1 {name=l62 sig_type=std_logic lab=gs_ref0}
C {lab_pin.sym} 320 960 0 1 {name=l63 sig_type=std_logic lab=g_ref}
C {lab_pin.sym} 400 900 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=tn_ref1 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 550 900 0 0 {name=l65 sig_type=std_logic lab=en_ref1}
C {lab_pin.sym} 620 840 0 1 {name=l66 sig_type=std_logic lab=g_ref}
C {lab_pin.sym} 620 960 0 1 {name=l67 sig_type=std_logic lab=gs_ref1}
C {lab_pin.sym} 700 900 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=tp_ref1 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 850 900 0 0 {name=l69 sig_type=std_logic lab=en_ref1_b}
C {lab_pin.sym} 920 840 0 1 {name=l70 sig_type=std_logic lab=gs_ref1}
C {lab_pin.sym} 920 960 0 1 {name=l71 sig_type=std_logic lab=g_ref}
C {lab_pin.sym} 1000 900 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=tn_ref2 l=0.13u w=12u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1150 900 0 0 {name=l73 sig_type=std_logic lab=en_ref2}
C {lab_pin.sym} 1220 840 0 1 {name=l74 sig_type=std_logic lab=g_ref}
C {lab_pin.sym} 1220 960 0 1 {name=l75 sig_type=std_logic lab=gs_ref2}
C {lab_pin.sym} 1300 900 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=tp_ref2 l=0.13u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1450 900 0 0 {name=l77 sig_type=std_logic lab=en_ref2_b}
C {lab_pin.sym} 1520 840 0 1 {name=l78 sig_type=std_logic lab=gs_ref2}
C {lab_pin.sym} 1520 960 0 1 {name=l79 sig_type=std_logic lab=g_ref}
C {lab_pin.sym} 1600 900 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=k_in0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -50 1200 0 0 {name=l81 sig_type=std_logic lab=en_in0_b}
C {lab_pin.sym} 20 1140 0 1 {name=l82 sig_type=std_logic lab=gs_in0}
C {lab_pin.sym} 20 1260 0 1 {name=l83 sig_type=std_logic lab=sp}
C {lab_pin.sym} 100 1200 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=k_in1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 250 1200 0 0 {name=l85 sig_type=std_logic lab=en_in1_b}
C {lab_pin.sym} 320 1140 0 1 {name=l86 sig_type=std_logic lab=gs_in1}
C {lab_pin.sym} 320 1260 0 1 {name=l87 sig_type=std_logic lab=sp}
C {lab_pin.sym} 400 1200 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=k_in2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 550 1200 0 0 {name=l89 sig_type=std_logic lab=en_in2_b}
C {lab_pin.sym} 620 1140 0 1 {name=l90 sig_type=std_logic lab=gs_in2}
C {lab_pin.sym} 620 1260 0 1 {name=l91 sig_type=std_logic lab=sp}
C {lab_pin.sym} 700 1200 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=k_ref0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 850 1200 0 0 {name=l93 sig_type=std_logic lab=en_ref0_b}
C {lab_pin.sym} 920 1140 0 1 {name=l94 sig_type=std_logic lab=gs_ref0}
C {lab_pin.sym} 920 1260 0 1 {name=l95 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1000 1200 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=k_ref1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1150 1200 0 0 {name=l97 sig_type=std_logic lab=en_ref1_b}
C {lab_pin.sym} 1220 1140 0 1 {name=l98 sig_type=std_logic lab=gs_ref1}
C {lab_pin.sym} 1220 1260 0 1 {name=l99 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1300 1200 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=k_ref2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1450 1200 0 0 {name=l101 sig_type=std_logic lab=en_ref2_b}
C {lab_pin.sym} 1520 1140 0 1 {name=l102 sig_type=std_logic lab=gs_ref2}
C {lab_pin.sym} 1520 1260 0 1 {name=l103 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1600 1200 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=mn_vin l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -50 1500 0 0 {name=l105 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 20 1440 0 1 {name=l106 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 1560 0 1 {name=l107 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 100 1500 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=mp_vin l=0.13u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 250 1500 0 0 {name=l109 sig_type=std_logic lab=cal}
C {lab_pin.sym} 320 1440 0 1 {name=l110 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 320 1560 0 1 {name=l111 sig_type=std_logic lab=vin}
C {lab_pin.sym} 400 1500 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=mn_cal l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 550 1500 0 0 {name=l113 sig_type=std_logic lab=cal}
C {lab_pin.sym} 620 1440 0 1 {name=l114 sig_type=std_logic lab=tap}
C {lab_pin.sym} 620 1560 0 1 {name=l115 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 700 1500 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1500 0 0 {name=mp_cal l=0.13u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 850 1500 0 0 {name=l117 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 920 1440 0 1 {name=l118 sig_type=std_logic lab=g_in}
C {lab_pin.sym} 920 1560 0 1 {name=l119 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1000 1500 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=mn_tap l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -50 1800 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1740 0 1 {name=l122 sig_type=std_logic lab=tap}
C {lab_pin.sym} 20 1860 0 1 {name=l123 sig_type=std_logic lab=g_ref}
C {lab_pin.sym} 100 1800 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1800 0 0 {name=mp_tap l=0.13u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 250 1800 0 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1740 0 1 {name=l126 sig_type=std_logic lab=g_ref}
C {lab_pin.sym} 320 1860 0 1 {name=l127 sig_type=std_logic lab=tap}
C {lab_pin.sym} 400 1800 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=dn_tap l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 550 1800 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1740 0 1 {name=l130 sig_type=std_logic lab=tap}
C {lab_pin.sym} 620 1860 0 1 {name=l131 sig_type=std_logic lab=g_ref}
C {lab_pin.sym} 700 1800 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1800 0 0 {name=dp_tap l=0.13u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 850 1800 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1740 0 1 {name=l134 sig_type=std_logic lab=g_ref}
C {lab_pin.sym} 920 1860 0 1 {name=l135 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1000 1800 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=m_tail l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -50 2100 0 0 {name=l137 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 2040 0 1 {name=l138 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 2160 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 2100 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2100 0 0 {name=m_diode l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 250 2100 0 0 {name=l141 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 2040 0 1 {name=l142 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 2160 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 2100 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2100 0 0 {name=m_ref_bias l=3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 550 2100 0 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2040 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2160 0 1 {name=l147 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 700 2100 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=l_in l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -50 2400 0 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2340 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2460 0 1 {name=l151 sig_type=std_logic lab=d_in}
C {lab_pin.sym} 100 2400 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2400 0 0 {name=l_ref l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 250 2400 0 0 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2340 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 2460 0 1 {name=l155 sig_type=std_logic lab=d_ref}
C {lab_pin.sym} 400 2400 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=i_in0n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -50 2700 0 0 {name=l157 sig_type=std_logic lab=en_in0}
C {lab_pin.sym} 20 2640 0 1 {name=l158 sig_type=std_logic lab=en_in0_b}
C {lab_pin.sym} 20 2760 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 2700 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2700 0 0 {name=i_in0p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 250 2700 0 0 {name=l161 sig_type=std_logic lab=en_in0}
C {lab_pin.sym} 320 2640 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 2760 0 1 {name=l163 sig_type=std_logic lab=en_in0_b}
C {lab_pin.sym} 400 2700 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2700 0 0 {name=i_in1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 550 2700 0 0 {name=l165 sig_type=std_logic lab=en_in1}
C {lab_pin.sym} 620 2640 0 1 {name=l166 sig_type=std_logic lab=en_in1_b}
C {lab_pin.sym} 620 2760 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 2700 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2700 0 0 {name=i_in1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 850 2700 0 0 {name=l169 sig_type=std_logic lab=en_in1}
C {lab_pin.sym} 920 2640 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 2760 0 1 {name=l171 sig_type=std_logic lab=en_in1_b}
C {lab_pin.sym} 1000 2700 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2700 0 0 {name=i_in2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1150 2700 0 0 {name=l173 sig_type=std_logic lab=en_in2}
C {lab_pin.sym} 1220 2640 0 1 {name=l174 sig_type=std_logic lab=en_in2_b}
C {lab_pin.sym} 1220 2760 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 2700 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2700 0 0 {name=i_in2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1450 2700 0 0 {name=l177 sig_type=std_logic lab=en_in2}
C {lab_pin.sym} 1520 2640 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 2760 0 1 {name=l179 sig_type=std_logic lab=en_in2_b}
C {lab_pin.sym} 1600 2700 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=i_ref0n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -50 3000 0 0 {name=l181 sig_type=std_logic lab=en_ref0}
C {lab_pin.sym} 20 2940 0 1 {name=l182 sig_type=std_logic lab=en_ref0_b}
C {lab_pin.sym} 20 3060 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 3000 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3000 0 0 {name=i_ref0p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 250 3000 0 0 {name=l185 sig_type=std_logic lab=en_ref0}
C {lab_pin.sym} 320 2940 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 3060 0 1 {name=l187 sig_type=std_logic lab=en_ref0_b}
C {lab_pin.sym} 400 3000 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3000 0 0 {name=i_ref1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 550 3000 0 0 {name=l189 sig_type=std_logic lab=en_ref1}
C {lab_pin.sym} 620 2940 0 1 {name=l190 sig_type=std_logic lab=en_ref1_b}
C {lab_pin.sym} 620 3060 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 3000 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3000 0 0 {name=i_ref1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 850 3000 0 0 {name=l193 sig_type=std_logic lab=en_ref1}
C {lab_pin.sym} 920 2940 0 1 {name=l194 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 3060 0 1 {name=l195 sig_type=std_logic lab=en_ref1_b}
C {lab_pin.sym} 1000 3000 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3000 0 0 {name=i_ref2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1150 3000 0 0 {name=l197 sig_type=std_logic lab=en_ref2}
C {lab_pin.sym} 1220 2940 0 1 {name=l198 sig_type=std_logic lab=en_ref2_b}
C {lab_pin.sym} 1220 3060 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 3000 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3000 0 0 {name=i_ref2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1450 3000 0 0 {name=l201 sig_type=std_logic lab=en_ref2}
C {lab_pin.sym} 1520 2940 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 3060 0 1 {name=l203 sig_type=std_logic lab=en_ref2_b}
C {lab_pin.sym} 1600 3000 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3000 0 0 {name=i_caln l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1750 3000 0 0 {name=l205 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1820 2940 0 1 {name=l206 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 1820 3060 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 3000 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3000 0 0 {name=i_calp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2050 3000 0 0 {name=l209 sig_type=std_logic lab=cal}
C {lab_pin.sym} 2120 2940 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 3060 0 1 {name=l211 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 2200 3000 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {ipin.sym} -600 0 0 0 {name=p1 lab=vin}
C {ipin.sym} -600 20 0 0 {name=p2 lab=tap}
C {ipin.sym} -600 40 0 0 {name=p3 lab=cal}
C {ipin.sym} -600 60 0 0 {name=p4 lab=en_in0}
C {ipin.sym} -600 80 0 0 {name=p5 lab=en_in1}
C {ipin.sym} -600 100 0 0 {name=p6 lab=en_in2}
C {ipin.sym} -600 120 0 0 {name=p7 lab=en_ref0}
C {ipin.sym} -600 140 0 0 {name=p8 lab=en_ref1}
C {ipin.sym} -600 160 0 0 {name=p9 lab=en_ref2}
C {opin.sym} -600 180 0 0 {name=p10 lab=d_in}
C {opin.sym} -600 200 0 0 {name=p11 lab=d_ref}
C {iopin.sym} -600 220 0 0 {name=p12 lab=vdd}
C {iopin.sym} -600 240 0 0 {name=p13 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=kp_in0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1750 1200 0 0 {name=l213 sig_type=std_logic lab=en_in0}
C {lab_pin.sym} 1820 1140 0 1 {name=l214 sig_type=std_logic lab=gs_in0}
C {lab_pin.sym} 1820 1260 0 1 {name=l215 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1900 1200 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=kp_in1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2050 1200 0 0 {name=l217 sig_type=std_logic lab=en_in1}
C {lab_pin.sym} 2120 1140 0 1 {name=l218 sig_type=std_logic lab=gs_in1}
C {lab_pin.sym} 2120 1260 0 1 {name=l219 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2200 1200 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=kp_in2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2350 1200 0 0 {name=l221 sig_type=std_logic lab=en_in2}
C {lab_pin.sym} 2420 1140 0 1 {name=l222 sig_type=std_logic lab=gs_in2}
C {lab_pin.sym} 2420 1260 0 1 {name=l223 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2500 1200 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1200 0 0 {name=kp_ref0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2650 1200 0 0 {name=l225 sig_type=std_logic lab=en_ref0}
C {lab_pin.sym} 2720 1140 0 1 {name=l226 sig_type=std_logic lab=gs_ref0}
C {lab_pin.sym} 2720 1260 0 1 {name=l227 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2800 1200 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1200 0 0 {name=kp_ref1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2950 1200 0 0 {name=l229 sig_type=std_logic lab=en_ref1}
C {lab_pin.sym} 3020 1140 0 1 {name=l230 sig_type=std_logic lab=gs_ref1}
C {lab_pin.sym} 3020 1260 0 1 {name=l231 sig_type=std_logic lab=sp}
C {lab_pin.sym} 3100 1200 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1200 0 0 {name=kp_ref2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3250 1200 0 0 {name=l233 sig_type=std_logic lab=en_ref2}
C {lab_pin.sym} 3320 1140 0 1 {name=l234 sig_type=std_logic lab=gs_ref2}
C {lab_pin.sym} 3320 1260 0 1 {name=l235 sig_type=std_logic lab=sp}
C {lab_pin.sym} 3400 1200 0 1 {name=l236 sig_type=std_logic lab=vdd}
