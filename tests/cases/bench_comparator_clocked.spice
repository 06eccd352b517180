* a comparator with a known threshold: tap + gain * (tap - 0.85) - step * k * code,
* where the signed code comes from the slice enables and k = 1 + 0.002 (T - 27 C).
* The decision is tracked through 1 kohm into 0.5 pF while the clock is high and held
* while it is low, so q crosses vdd / 2 at 0.5 ns times ln 2 (0.347 ns) after the edge.

.subckt comparator vin tap clk cal en_in0 en_in1 en_in2 en_ref0 en_ref1 en_ref2 q vdd vss gain=0.2 step=2m
bcode code vss v = (v(en_in0) + 2 * v(en_in1) + 4 * v(en_in2) - v(en_ref0) - 2 * v(en_ref1) - 4 * v(en_ref2)) / v(vdd)
bin input vss v = v(cal) > v(vdd) / 2 ? v(tap) : v(vin)
bwant want vss v = v(input) > v(tap) + gain * (v(tap) - 0.85) - step * (1 + 0.002 * (temper - 27)) * v(code) ? v(vdd) : 0
rtrack want track 1k
strack track q clk vss sample
cq q vss 0.5p
.model sample sw vt=0.6 vh=0.01 ron=1m roff=1e15
.ends
