v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {155 ohm a segment, 2.5 kohm in all} -120 -2570 0 0 0.3 0.3 {}
T {keeps 250 uA at ff, bcs, -40 C} -120 -2540 0 0 0.3 0.3 {}
T {tap decoupling against} -520 -2570 0 0 0.3 0.3 {}
T {the fifteen simultaneous kicks} -520 -2540 0 0 0.3 0.3 {}
N 0 30 0 60 {lab=vrefn}
N 0 -30 0 -80 {lab=t1}
N 0 -80 0 -130 {lab=t1}
N -400 -110 -400 -140 {lab=t1}
N -400 -50 -400 -20 {lab=vss}
N 0 -190 0 -240 {lab=t2}
N 0 -240 0 -290 {lab=t2}
N -400 -270 -400 -300 {lab=t2}
N -400 -210 -400 -180 {lab=vss}
N 0 -350 0 -400 {lab=t3}
N 0 -400 0 -450 {lab=t3}
N -400 -430 -400 -460 {lab=t3}
N -400 -370 -400 -340 {lab=vss}
N 0 -510 0 -560 {lab=t4}
N 0 -560 0 -610 {lab=t4}
N -400 -590 -400 -620 {lab=t4}
N -400 -530 -400 -500 {lab=vss}
N 0 -670 0 -720 {lab=t5}
N 0 -720 0 -770 {lab=t5}
N -400 -750 -400 -780 {lab=t5}
N -400 -690 -400 -660 {lab=vss}
N 0 -830 0 -880 {lab=t6}
N 0 -880 0 -930 {lab=t6}
N -400 -910 -400 -940 {lab=t6}
N -400 -850 -400 -820 {lab=vss}
N 0 -990 0 -1040 {lab=t7}
N 0 -1040 0 -1090 {lab=t7}
N -400 -1070 -400 -1100 {lab=t7}
N -400 -1010 -400 -980 {lab=vss}
N 0 -1150 0 -1200 {lab=t8}
N 0 -1200 0 -1250 {lab=t8}
N -400 -1230 -400 -1260 {lab=t8}
N -400 -1170 -400 -1140 {lab=vss}
N 0 -1310 0 -1360 {lab=t9}
N 0 -1360 0 -1410 {lab=t9}
N -400 -1390 -400 -1420 {lab=t9}
N -400 -1330 -400 -1300 {lab=vss}
N 0 -1470 0 -1520 {lab=t10}
N 0 -1520 0 -1570 {lab=t10}
N -400 -1550 -400 -1580 {lab=t10}
N -400 -1490 -400 -1460 {lab=vss}
N 0 -1630 0 -1680 {lab=t11}
N 0 -1680 0 -1730 {lab=t11}
N -400 -1710 -400 -1740 {lab=t11}
N -400 -1650 -400 -1620 {lab=vss}
N 0 -1790 0 -1840 {lab=t12}
N 0 -1840 0 -1890 {lab=t12}
N -400 -1870 -400 -1900 {lab=t12}
N -400 -1810 -400 -1780 {lab=vss}
N 0 -1950 0 -2000 {lab=t13}
N 0 -2000 0 -2050 {lab=t13}
N -400 -2030 -400 -2060 {lab=t13}
N -400 -1970 -400 -1940 {lab=vss}
N 0 -2110 0 -2160 {lab=t14}
N 0 -2160 0 -2210 {lab=t14}
N -400 -2190 -400 -2220 {lab=t14}
N -400 -2130 -400 -2100 {lab=vss}
N 0 -2270 0 -2320 {lab=t15}
N 0 -2320 0 -2370 {lab=t15}
N -400 -2350 -400 -2380 {lab=t15}
N -400 -2290 -400 -2260 {lab=vss}
N 0 -2430 0 -2460 {lab=vrefp}
C {iopin.sym} -1080 -2400 0 0 {name=p1 lab=vrefp}
C {iopin.sym} -1080 -2380 0 0 {name=p2 lab=vrefn}
C {opin.sym} -1240 -2400 0 0 {name=p3 lab=t1}
C {opin.sym} -1240 -2380 0 0 {name=p4 lab=t2}
C {opin.sym} -1240 -2360 0 0 {name=p5 lab=t3}
C {opin.sym} -1240 -2340 0 0 {name=p6 lab=t4}
C {opin.sym} -1240 -2320 0 0 {name=p7 lab=t5}
C {opin.sym} -1240 -2300 0 0 {name=p8 lab=t6}
C {opin.sym} -1240 -2280 0 0 {name=p9 lab=t7}
C {opin.sym} -1240 -2260 0 0 {name=p10 lab=t8}
C {opin.sym} -1240 -2240 0 0 {name=p11 lab=t9}
C {opin.sym} -1240 -2220 0 0 {name=p12 lab=t10}
C {opin.sym} -1240 -2200 0 0 {name=p13 lab=t11}
C {opin.sym} -1240 -2180 0 0 {name=p14 lab=t12}
C {opin.sym} -1240 -2160 0 0 {name=p15 lab=t13}
C {opin.sym} -1240 -2140 0 0 {name=p16 lab=t14}
C {opin.sym} -1240 -2120 0 0 {name=p17 lab=t15}
C {iopin.sym} -1080 -2360 0 0 {name=p18 lab=vss}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=r0 w=1u l=21.3u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 60 0 0 {name=l19 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 0 -80 0 0 {name=l20 sig_type=std_logic lab=t1}
C {sg13g2_pr/cap_cmim.sym} -400 -80 0 0 {name=c1 model=cap_cmim w=ctap_w l=ctap_l m=1 spiceprefix=X}
C {lab_pin.sym} -400 -140 0 1 {name=l21 sig_type=std_logic lab=t1}
C {lab_pin.sym} -400 -20 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 0 -160 0 0 {name=r1 w=1u l=21.3u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -240 0 0 {name=l23 sig_type=std_logic lab=t2}
C {sg13g2_pr/cap_cmim.sym} -400 -240 0 0 {name=c2 model=cap_cmim w=ctap_w l=ctap_l m=1 spiceprefix=X}
C {lab_pin.sym} -400 -300 0 1 {name=l24 sig_type=std_logic lab=t2}
C {lab_pin.sym} -400 -180 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 0 -320 0 0 {name=r2 w=1u l=21.3u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -400 0 0 {name=l26 sig_type=std_logic lab=t3}
C {sg13g2_pr/cap_cmim.sym} -400 -400 0 0 {name=c3 model=cap_cmim w=ctap_w l=ctap_l m=1 spiceprefix=X}
C {lab_pin.sym} -400 -460 0 1 {name=l27 sig_type=std_logic lab=t3}
C {lab_pin.sym} -400 -340 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 0 -480 0 0 {name=r3 w=1u l=21.3u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -560 0 0 {name=l29 sig_type=std_logic lab=t4}
C {sg13g2_pr/cap_cmim.sym} -400 -560 0 0 {name=c4 model=cap_cmim w=ctap_w l=ctap_l m=1 spiceprefix=X}
C {lab_pin.sym} -400 -620 0 1 {name=l30 sig_type=std_logic lab=t4}
C {lab_pin.sym} -400 -500 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 0 -640 0 0 {name=r4 w=1u l=21.3u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -720 0 0 {name=l32 sig_type=std_logic lab=t5}
C {sg13g2_pr/cap_cmim.sym} -400 -720 0 0 {name=c5 model=cap_cmim w=ctap_w l=ctap_l m=1 spiceprefix=X}
C {lab_pin.sym} -400 -780 0 1 {name=l33 sig_type=std_logic lab=t5}
C {lab_pin.sym} -400 -660 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 0 -800 0 0 {name=r5 w=1u l=21.3u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -880 0 0 {name=l35 sig_type=std_logic lab=t6}
C {sg13g2_pr/cap_cmim.sym} -400 -880 0 0 {name=c6 model=cap_cmim w=ctap_w l=ctap_l m=1 spiceprefix=X}
C {lab_pin.sym} -400 -940 0 1 {name=l36 sig_type=std_logic lab=t6}
C {lab_pin.sym} -400 -820 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 0 -960 0 0 {name=r6 w=1u l=21.3u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1040 0 0 {name=l38 sig_type=std_logic lab=t7}
C {sg13g2_pr/cap_cmim.sym} -400 -1040 0 0 {name=c7 model=cap_cmim w=ctap_w l=ctap_l m=1 spiceprefix=X}
C {lab_pin.sym} -400 -1100 0 1 {name=l39 sig_type=std_logic lab=t7}
C {lab_pin.sym} -400 -980 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 0 -1120 0 0 {name=r7 w=1u l=21.3u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1200 0 0 {name=l41 sig_type=std_logic lab=t8}
C {sg13g2_pr/cap_cmim.sym} -400 -1200 0 0 {name=c8 model=cap_cmim w=ctap_w l=ctap_l m=1 spiceprefix=X}
C {lab_pin.sym} -400 -1260 0 1 {name=l42 sig_type=std_logic lab=t8}
C {lab_pin.sym} -400 -1140 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 0 -1280 0 0 {name=r8 w=1u l=21.3u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1360 0 0 {name=l44 sig_type=std_logic lab=t9}
C {sg13g2_pr/cap_cmim.sym} -400 -1360 0 0 {name=c9 model=cap_cmim w=ctap_w l=ctap_l m=1 spiceprefix=X}
C {lab_pin.sym} -400 -1420 0 1 {name=l45 sig_type=std_logic lab=t9}
C {lab_pin.sym} -400 -1300 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 0 -1440 0 0 {name=r9 w=1u l=21.3u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1520 0 0 {name=l47 sig_type=std_logic lab=t10}
C {sg13g2_pr/cap_cmim.sym} -400 -1520 0 0 {name=c10 model=cap_cmim w=ctap_w l=ctap_l m=1 spiceprefix=X}
C {lab_pin.sym} -400 -1580 0 1 {name=l48 sig_type=std_logic lab=t10}
C {lab_pin.sym} -400 -1460 0 1 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 0 -1600 0 0 {name=r10 w=1u l=21.3u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1680 0 0 {name=l50 sig_type=std_logic lab=t11}
C {sg13g2_pr/cap_cmim.sym} -400 -1680 0 0 {name=c11 model=cap_cmim w=ctap_w l=ctap_l m=1 spiceprefix=X}
C {lab_pin.sym} -400 -1740 0 1 {name=l51 sig_type=std_logic lab=t11}
C {lab_pin.sym} -400 -1620 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 0 -1760 0 0 {name=r11 w=1u l=21.3u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1840 0 0 {name=l53 sig_type=std_logic lab=t12}
C {sg13g2_pr/cap_cmim.sym} -400 -1840 0 0 {name=c12 model=cap_cmim w=ctap_w l=ctap_l m=1 spiceprefix=X}
C {lab_pin.sym} -400 -1900 0 1 {name=l54 sig_type=std_logic lab=t12}
C {lab_pin.sym} -400 -1780 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 0 -1920 0 0 {name=r12 w=1u l=21.3u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -2000 0 0 {name=l56 sig_type=std_logic lab=t13}
C {sg13g2_pr/cap_cmim.sym} -400 -2000 0 0 {name=c13 model=cap_cmim w=ctap_w l=ctap_l m=1 spiceprefix=X}
C {lab_pin.sym} -400 -2060 0 1 {name=l57 sig_type=std_logic lab=t13}
C {lab_pin.sym} -400 -1940 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 0 -2080 0 0 {name=r13 w=1u l=21.3u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -2160 0 0 {name=l59 sig_type=std_logic lab=t14}
C {sg13g2_pr/cap_cmim.sym} -400 -2160 0 0 {name=c14 model=cap_cmim w=ctap_w l=ctap_l m=1 spiceprefix=X}
C {lab_pin.sym} -400 -2220 0 1 {name=l60 sig_type=std_logic lab=t14}
C {lab_pin.sym} -400 -2100 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 0 -2240 0 0 {name=r14 w=1u l=21.3u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -2320 0 0 {name=l62 sig_type=std_logic lab=t15}
C {sg13g2_pr/cap_cmim.sym} -400 -2320 0 0 {name=c15 model=cap_cmim w=ctap_w l=ctap_l m=1 spiceprefix=X}
C {lab_pin.sym} -400 -2380 0 1 {name=l63 sig_type=std_logic lab=t15}
C {lab_pin.sym} -400 -2260 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 0 -2400 0 0 {name=r15 w=1u l=21.3u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -2460 0 0 {name=l65 sig_type=std_logic lab=vrefp}
