* the comparator of bench_comparator_clocked.spice without its clock: q follows vin at
* once, so it changes when the bench sets vin, before the clock edge that the decision
* time is measured from, and that measurement finds no edge

.subckt comparator vin tap clk cal en_in0 en_in1 en_in2 en_ref0 en_ref1 en_ref2 q vdd vss gain=0.2 step=2m
bcode code vss v = (v(en_in0) + 2 * v(en_in1) + 4 * v(en_in2) - v(en_ref0) - 2 * v(en_ref1) - 4 * v(en_ref2)) / v(vdd)
bin input vss v = v(cal) > v(vdd) / 2 ? v(tap) : v(vin)
bq q vss v = v(input) > v(tap) + gain * (v(tap) - 0.85) - step * (1 + 0.002 * (temper - 27)) * v(code) ? v(vdd) : 0
.ends
