* stand-ins for the kit cells and the clock driver, so the trim and decision decks run
* without models; ideal elements of the same ports and parameters

.subckt sg13g2_buf_4 X A VDD VSS
bx X VSS v = v(A, VSS)
.ends

.subckt sg13g2_inv_1 Y A VDD VSS
cin A VSS 2f
rout Y VSS 1meg
.ends

.subckt clock_driver clk clk_cmp vdd vss
bd clk_cmp vss v = v(clk, vss)
.ends

.subckt rsil 1 2 bn w=1u l=1u m=1 b=0
r1 1 2 {7 * l / w}
.ends

.subckt cap_cmim plus minus w=1u l=1u m=1
c1 plus minus {1.5e-3 * w * l}
.ends
