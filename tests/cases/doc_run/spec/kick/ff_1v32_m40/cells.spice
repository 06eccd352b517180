* The cells of bench kick
* ladder
.subckt ladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss
.ends ladder
* clock_driver
.subckt clock_driver clk clk_cmp vdd vss
.ends clock_driver
* sg13g2_inv_1
.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1
