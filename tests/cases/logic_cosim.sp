* Akacat digital back end in ngspice through XSPICE d_cosim
*
* The Verilated model of akacat_cosim is loaded from
* build/cosim/akacat_cosim.so: build it with `make cosim` and run this deck
* from the repository root.  No PDK is used.
*
* Fifteen ideal comparators close the trim loop.  Comparator k sees
*   x_k + code_k + (1 - cal) * (vin - 10 k)
* in trim steps, where x_k is a fixed offset (parameter xk), code_k the
* signed trim code read back from en_in and en_ref, and vin the input in
* trim steps (one ADC step is 10 trim steps).  During cal the input term
* is off, so the trim search sees the offset alone; afterwards vin walks
* a staircase and dout follows it.
*
* Clocks: clk 200 MHz, 50 % duty, first rising edge at 2.5 ns; clk_cmp is
* clk delayed by 0.3 ns.  rst_n rises at 21 ns, so rising clk edge n after
* reset release is at 17.5 ns + 5 ns * n.  Expected: cal falls at edge 38
* (207.5 ns), cal_done rises at edge 56 (297.5 ns), each plus the d_cosim
* output delay; final codes
*   +7 +6 +5 +3 +1 0 0 +7 0 0 -1 -2 -4 -6 -7
* and dout equal to the staircase level two cycles after each step.  The
* first step (260 ns) comes just before clk_cmp falls in cycle 48, so
* evaluation 48 sees it and dout leaves 0 at edge 50 (267.5 ns).  The codes are read
* again at 375 ns, after cal_done, while the staircase runs, and must not have moved.

.param x1=-10
.param x2=-6.9
.param x3=-5.5
.param x4=-3.3
.param x5=-1.2
.param x6=-0.6
.param x7=-0.1
.param x8=-7.5
.param x9=0.1
.param x10=0.9
.param x11=1.2
.param x12=2.5
.param x13=4.4
.param x14=6.3
.param x15=12

* Clocks, reset and input staircase (vin in trim steps)
vclk    aclk    0 pulse(0 1 2.49n 20p 20p 2.48n 5n)
vclkcmp aclkcmp 0 pulse(0 1 2.79n 20p 20p 2.48n 5n)
vrst    arst_n  0 pwl(0 0 21n 0 21.02n 1)
vin     vin     0 pwl(0 5 240n 5
+ 260n 5  260.02n 35  280n 35
+ 280.02n 75  300n 75  300.02n 85
+ 320n 85  320.02n 155  340n 155
+ 340.02n 15  360n 15  360.02n 125)

* Signed trim code of each comparator from its enables
bcode1 code1 0 V = v(ei0) + 2*v(ei1) + 4*v(ei2) - v(er0) - 2*v(er1) - 4*v(er2)
bcode2 code2 0 V = v(ei3) + 2*v(ei4) + 4*v(ei5) - v(er3) - 2*v(er4) - 4*v(er5)
bcode3 code3 0 V = v(ei6) + 2*v(ei7) + 4*v(ei8) - v(er6) - 2*v(er7) - 4*v(er8)
bcode4 code4 0 V = v(ei9) + 2*v(ei10) + 4*v(ei11) - v(er9) - 2*v(er10) - 4*v(er11)
bcode5 code5 0 V = v(ei12) + 2*v(ei13) + 4*v(ei14) - v(er12) - 2*v(er13) - 4*v(er14)
bcode6 code6 0 V = v(ei15) + 2*v(ei16) + 4*v(ei17) - v(er15) - 2*v(er16) - 4*v(er17)
bcode7 code7 0 V = v(ei18) + 2*v(ei19) + 4*v(ei20) - v(er18) - 2*v(er19) - 4*v(er20)
bcode8 code8 0 V = v(ei21) + 2*v(ei22) + 4*v(ei23) - v(er21) - 2*v(er22) - 4*v(er23)
bcode9 code9 0 V = v(ei24) + 2*v(ei25) + 4*v(ei26) - v(er24) - 2*v(er25) - 4*v(er26)
bcode10 code10 0 V = v(ei27) + 2*v(ei28) + 4*v(ei29) - v(er27) - 2*v(er28) - 4*v(er29)
bcode11 code11 0 V = v(ei30) + 2*v(ei31) + 4*v(ei32) - v(er30) - 2*v(er31) - 4*v(er32)
bcode12 code12 0 V = v(ei33) + 2*v(ei34) + 4*v(ei35) - v(er33) - 2*v(er34) - 4*v(er35)
bcode13 code13 0 V = v(ei36) + 2*v(ei37) + 4*v(ei38) - v(er36) - 2*v(er37) - 4*v(er38)
bcode14 code14 0 V = v(ei39) + 2*v(ei40) + 4*v(ei41) - v(er39) - 2*v(er40) - 4*v(er41)
bcode15 code15 0 V = v(ei42) + 2*v(ei43) + 4*v(ei44) - v(er42) - 2*v(er43) - 4*v(er44)

* Ideal comparators: 1 V when the input is above the trimmed threshold
bcmp1 cmp1 0 V = u(x1 + v(code1) + (1 - v(acal)) * (v(vin) - 10))
bcmp2 cmp2 0 V = u(x2 + v(code2) + (1 - v(acal)) * (v(vin) - 20))
bcmp3 cmp3 0 V = u(x3 + v(code3) + (1 - v(acal)) * (v(vin) - 30))
bcmp4 cmp4 0 V = u(x4 + v(code4) + (1 - v(acal)) * (v(vin) - 40))
bcmp5 cmp5 0 V = u(x5 + v(code5) + (1 - v(acal)) * (v(vin) - 50))
bcmp6 cmp6 0 V = u(x6 + v(code6) + (1 - v(acal)) * (v(vin) - 60))
bcmp7 cmp7 0 V = u(x7 + v(code7) + (1 - v(acal)) * (v(vin) - 70))
bcmp8 cmp8 0 V = u(x8 + v(code8) + (1 - v(acal)) * (v(vin) - 80))
bcmp9 cmp9 0 V = u(x9 + v(code9) + (1 - v(acal)) * (v(vin) - 90))
bcmp10 cmp10 0 V = u(x10 + v(code10) + (1 - v(acal)) * (v(vin) - 100))
bcmp11 cmp11 0 V = u(x11 + v(code11) + (1 - v(acal)) * (v(vin) - 110))
bcmp12 cmp12 0 V = u(x12 + v(code12) + (1 - v(acal)) * (v(vin) - 120))
bcmp13 cmp13 0 V = u(x13 + v(code13) + (1 - v(acal)) * (v(vin) - 130))
bcmp14 cmp14 0 V = u(x14 + v(code14) + (1 - v(acal)) * (v(vin) - 140))
bcmp15 cmp15 0 V = u(x15 + v(code15) + (1 - v(acal)) * (v(vin) - 150))

* Analog to digital: clk, clk_cmp and thermo share one bridge model
abr_in [aclk aclkcmp arst_n
+ cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 cmp8 cmp9 cmp10 cmp11 cmp12 cmp13 cmp14 cmp15]
+ [clk clk_cmp rst_n
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14] abridge
.model abridge adc_bridge (in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p)

* The digital back end.  d_in order: thermo[14..0], rst_n, clk_cmp, clk.
* d_out order: en_ref[44..0], en_in[44..0], cal_done, cal, dout[3..0].
acosim [t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 rst_n clk_cmp clk]
+ [der44 der43 der42 der41 der40 der39 der38 der37 der36 der35 der34 der33 der32 der31 der30
+ der29 der28 der27 der26 der25 der24 der23 der22 der21 der20 der19 der18 der17 der16 der15
+ der14 der13 der12 der11 der10 der9 der8 der7 der6 der5 der4 der3 der2 der1 der0
+ dei44 dei43 dei42 dei41 dei40 dei39 dei38 dei37 dei36 dei35 dei34 dei33 dei32 dei31 dei30
+ dei29 dei28 dei27 dei26 dei25 dei24 dei23 dei22 dei21 dei20 dei19 dei18 dei17 dei16 dei15
+ dei14 dei13 dei12 dei11 dei10 dei9 dei8 dei7 dei6 dei5 dei4 dei3 dei2 dei1 dei0
+ dcal_done dcal dd3 dd2 dd1 dd0] akacat
.model akacat d_cosim (simulation="build/cosim/akacat_cosim.so"
+ delay=100p queue_size=128 irreversible=1)

* Digital to analog for the comparator models and the measurements
abr_out [der0 der1 der2 der3 der4 der5 der6 der7 der8 der9 der10 der11 der12 der13 der14
+ der15 der16 der17 der18 der19 der20 der21 der22 der23 der24 der25 der26 der27 der28 der29
+ der30 der31 der32 der33 der34 der35 der36 der37 der38 der39 der40 der41 der42 der43 der44
+ dei0 dei1 dei2 dei3 dei4 dei5 dei6 dei7 dei8 dei9 dei10 dei11 dei12 dei13 dei14
+ dei15 dei16 dei17 dei18 dei19 dei20 dei21 dei22 dei23 dei24 dei25 dei26 dei27 dei28 dei29
+ dei30 dei31 dei32 dei33 dei34 dei35 dei36 dei37 dei38 dei39 dei40 dei41 dei42 dei43 dei44
+ dcal_done dcal dd3 dd2 dd1 dd0]
+ [er0 er1 er2 er3 er4 er5 er6 er7 er8 er9 er10 er11 er12 er13 er14
+ er15 er16 er17 er18 er19 er20 er21 er22 er23 er24 er25 er26 er27 er28 er29
+ er30 er31 er32 er33 er34 er35 er36 er37 er38 er39 er40 er41 er42 er43 er44
+ ei0 ei1 ei2 ei3 ei4 ei5 ei6 ei7 ei8 ei9 ei10 ei11 ei12 ei13 ei14
+ ei15 ei16 ei17 ei18 ei19 ei20 ei21 ei22 ei23 ei24 ei25 ei26 ei27 ei28 ei29
+ ei30 ei31 ei32 ei33 ei34 ei35 ei36 ei37 ei38 ei39 ei40 ei41 ei42 ei43 ei44
+ acal_done acal ad3 ad2 ad1 ad0] dbridge
.model dbridge dac_bridge (out_low=0 out_high=1 out_undef=0.5
+ input_load=1f t_rise=20p t_fall=20p)
bdout dval 0 V = 8*v(ad3) + 4*v(ad2) + 2*v(ad1) + v(ad0)

.options noinit
.control
tran 100p 380n
eprint dcal dcal_done
meas tran t_cal_fall when v(acal)=0.5 fall=1
meas tran t_done when v(acal_done)=0.5 rise=1
let edge_cal_fall = floor((t_cal_fall - 17.5n) / 5n + 0.5)
let edge_done = floor((t_done - 17.5n) / 5n + 0.5)
echo "cal falls at edge" $&edge_cal_fall
echo "cal_done rises at edge" $&edge_done
meas tran t_dout when v(dval)=1.5 rise=1 td=230n
let edge_dout = floor((t_dout - 17.5n) / 5n + 0.5)
echo "dout leaves 0 at edge" $&edge_dout
* read first, because a measure's result shadows the node of the same name
meas tran held1 find v(code1) at=375n
meas tran held2 find v(code2) at=375n
meas tran held3 find v(code3) at=375n
meas tran held4 find v(code4) at=375n
meas tran held5 find v(code5) at=375n
meas tran held6 find v(code6) at=375n
meas tran held7 find v(code7) at=375n
meas tran held8 find v(code8) at=375n
meas tran held9 find v(code9) at=375n
meas tran held10 find v(code10) at=375n
meas tran held11 find v(code11) at=375n
meas tran held12 find v(code12) at=375n
meas tran held13 find v(code13) at=375n
meas tran held14 find v(code14) at=375n
meas tran held15 find v(code15) at=375n
meas tran code1 find v(code1) at=230n
meas tran code2 find v(code2) at=230n
meas tran code3 find v(code3) at=230n
meas tran code4 find v(code4) at=230n
meas tran code5 find v(code5) at=230n
meas tran code6 find v(code6) at=230n
meas tran code7 find v(code7) at=230n
meas tran code8 find v(code8) at=230n
meas tran code9 find v(code9) at=230n
meas tran code10 find v(code10) at=230n
meas tran code11 find v(code11) at=230n
meas tran code12 find v(code12) at=230n
meas tran code13 find v(code13) at=230n
meas tran code14 find v(code14) at=230n
meas tran code15 find v(code15) at=230n
meas tran dout0 find v(dval) at=259n
meas tran dout1 find v(dval) at=279n
meas tran dout2 find v(dval) at=299n
meas tran dout3 find v(dval) at=319n
meas tran dout4 find v(dval) at=339n
meas tran dout5 find v(dval) at=359n
meas tran dout6 find v(dval) at=379n
.endc

.end
