* comparator: cat_pair preamplifier, strongarm latch and sr_latch
* devices only, so this file is also the comparator's lvs schematic once the leaves are appended

.subckt comparator vin tap clk cal en_in0 en_in1 en_in2 en_ref0 en_ref1 en_ref2 q vdd vss
xpair vin tap cal en_in0 en_in1 en_in2 en_ref0 en_ref1 en_ref2 d_in d_ref vdd vss cat_pair
xlatch clk d_in d_ref out_in out_ref vdd vss strongarm
xsr out_in out_ref q q_n vdd vss sr_latch
.ends
