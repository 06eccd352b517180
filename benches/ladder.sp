akacat ladder: reference current with the fifteen comparators clocking

.include $ROOT/spice/comparator.spice
.include $ROOT/spice/akacat_core.spice

* the supply node is not named vdd, because ngspice turns a node on a long
* subcircuit call into the parameter of the same name
vsup avdd 0 {vdd}
vrp refp 0 {vrefp}
rrp refp vrefp 10
vrn refn 0 {vrefn}
rrn refn vrefn 10
vvin vin_src 0 {(vrefp+vrefn)/2}
rvin vin_src vin 100
vclk clk_src 0 pulse(0 {vdd} 0.2n 100p 100p 2.4n 5n)
xbuf clk clk_src avdd 0 sg13g2_buf_4
vcal cal 0 dc 0
ven en_off 0 dc 0
xcore vin vrefp vrefn clk clk_cmp cal
+ en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off en_off
+ thermo0 thermo1 thermo2 thermo3 thermo4 thermo5 thermo6 thermo7 thermo8 thermo9 thermo10 thermo11 thermo12 thermo13 thermo14 avdd 0 akacat_core
xlc qlc clk_cmp avdd 0 sg13g2_inv_1
xl0 ql0 thermo0 avdd 0 sg13g2_inv_1
xl1 ql1 thermo1 avdd 0 sg13g2_inv_1
xl2 ql2 thermo2 avdd 0 sg13g2_inv_1
xl3 ql3 thermo3 avdd 0 sg13g2_inv_1
xl4 ql4 thermo4 avdd 0 sg13g2_inv_1
xl5 ql5 thermo5 avdd 0 sg13g2_inv_1
xl6 ql6 thermo6 avdd 0 sg13g2_inv_1
xl7 ql7 thermo7 avdd 0 sg13g2_inv_1
xl8 ql8 thermo8 avdd 0 sg13g2_inv_1
xl9 ql9 thermo9 avdd 0 sg13g2_inv_1
xl10 ql10 thermo10 avdd 0 sg13g2_inv_1
xl11 ql11 thermo11 avdd 0 sg13g2_inv_1
xl12 ql12 thermo12 avdd 0 sg13g2_inv_1
xl13 ql13 thermo13 avdd 0 sg13g2_inv_1
xl14 ql14 thermo14 avdd 0 sg13g2_inv_1

.options reltol=1e-4 method=gear
.control
set num_threads=1
save i(vrp) i(vrn)

* static current, then the average once the taps have settled under the kicks
op
let x = abs(i(vrp)) * 1e6
echo ref_current_ua = $&x
tran 20p 40.2n
meas tran i_top avg i(vrp) from=20.2n to=40.2n
meas tran i_bottom avg i(vrn) from=20.2n to=40.2n
let x = abs(i_top) * 1e6
echo ref_current_ua = $&x
let x = abs(i_bottom) * 1e6
echo ref_current_ua = $&x
.endc
.end
