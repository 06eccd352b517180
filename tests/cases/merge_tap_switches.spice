* comparator, extracted by Magic
.subckt comparator vin tap clk cal en_in0 en_in1 en_in2 en_ref0 en_ref1 en_ref2 q vdd vss
X16 xpair_g_ref vss tap vdd sg13_lv_pmos ad=1.71p pd=9.38u as=3.06p ps=18.68u w=9u l=0.13u pre_layout=0
X21 xpair_g_ref vdd tap vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X25 xpair_g_in cal tap vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X30 tap vss xpair_g_ref vdd sg13_lv_pmos ad=3.06p pd=18.68u as=1.71p ps=9.38u w=9u l=0.13u pre_layout=0
X31 tap xpair_cal_b xpair_g_in vdd sg13_lv_pmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=0.13u pre_layout=0
X33 xpair_g_ref vdd tap vdd sg13_lv_pmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=0.13u pre_layout=0
X69 tap vss xpair_g_ref vdd sg13_lv_pmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=0.13u pre_layout=0
X92 xpair_g_ref vss tap vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X129 xpair_g_ref vss tap vdd sg13_lv_pmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=0.13u pre_layout=0
X147 xpair_g_in xpair_cal_b tap vdd sg13_lv_pmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=0.13u pre_layout=0
X152 tap vdd xpair_g_ref vdd sg13_lv_pmos ad=3.06p pd=18.68u as=1.71p ps=9.38u w=9u l=0.13u pre_layout=0
X156 xpair_g_ref vdd tap vdd sg13_lv_pmos ad=1.71p pd=9.38u as=3.06p ps=18.68u w=9u l=0.13u pre_layout=0
X201 tap xpair_cal_b xpair_g_in vdd sg13_lv_pmos ad=3.06p pd=18.68u as=1.71p ps=9.38u w=9u l=0.13u pre_layout=0
X203 xpair_g_in xpair_cal_b tap vdd sg13_lv_pmos ad=1.71p pd=9.38u as=3.06p ps=18.68u w=9u l=0.13u pre_layout=0
X206 tap vdd xpair_g_ref vdd sg13_lv_pmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=0.13u pre_layout=0
Cw13 cal tap 8.978e-17
Cw44 clk tap 6.971e-16
.ends comparator
