* comparator: cat_pair, strongarm and sr_latch with estimated wire loads

.subckt comparator vin tap clk cal en_in0 en_in1 en_in2 en_ref0 en_ref1 en_ref2 q vdd vss wu=0.3u
xpair vin_g tap_g cal en_in0 en_in1 en_in2 en_ref0 en_ref1 en_ref2 d_in d_ref s vdd vss cat_pair wu={wu}
xlatch clk d_in d_ref s out_in out_ref vdd vss strongarm
xsr out_in out_ref q q_n vdd vss sr_latch

* wires, estimated at 0.1 fF/um
rw_vin vin vin_g 2
rw_tap tap tap_g 2
cw_vin vin_g vss 2f
cw_tap tap_g vss 2f
cw_d_in d_in vss 1f
cw_d_ref d_ref vss 1f
cw_s s vss 1.5f
cw_out_in out_in vss 1f
cw_out_ref out_ref vss 1f
cw_q q vss 2f
cw_q_n q_n vss 0.5f
.ends
