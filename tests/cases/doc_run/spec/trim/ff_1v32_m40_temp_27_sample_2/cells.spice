* The cells of bench trim
* comparator, extracted by the project
* comparator
.subckt comparator vin tap clk cal en_in0 en_in1 en_in2 en_ref0 en_ref1 en_ref2 q vdd vss
.ends comparator
* clock_driver
.subckt clock_driver clk clk_cmp vdd vss
.ends clock_driver
* sg13g2_inv_1
.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1
