akacat budget: threshold at taps 1 and 15 in the full core at code 0, at -40, 27 and 125 C

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include cat_pair.spice
.include strongarm.spice
.include sr_latch.spice
.include clock_driver.spice
.include ladder.spice
.include comparator.spice
.include akacat_core.spice

* The supply parameter is not called vdd, because with .param vdd ngspice 45 renames the
* core's own vdd node to {vdd} and leaves the clock driver and comparators unpowered.
.param supply=1.2 vrefp=1.05 vrefn=0.65
.temp 27

vsup vdd 0 {supply}
vp vrefp 0 {vrefp}
vn vrefn 0 {vrefn}
vcal cal 0 dc 0

* clock through a kit buffer as in the trim bench, into the core's own driver
vclk clk_src 0 pulse(0 {supply} 0.2n 50p 50p 2.45n 5n)
xbuf clk clk_src vdd 0 sg13g2_buf_4

* vin from the 100 ohm line, every trim code at 0
vv vs 0 dc 0.675
rv vs vin 100
xcore vin vrefp vrefn clk clk_cmp cal
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 akacat_core

* capture inputs of the logic, as in the trim bench
xl1 ql1 q1 vdd 0 sg13g2_inv_1
xl2 ql2 q2 vdd 0 sg13g2_inv_1
xl3 ql3 q3 vdd 0 sg13g2_inv_1
xl4 ql4 q4 vdd 0 sg13g2_inv_1
xl5 ql5 q5 vdd 0 sg13g2_inv_1
xl6 ql6 q6 vdd 0 sg13g2_inv_1
xl7 ql7 q7 vdd 0 sg13g2_inv_1
xl8 ql8 q8 vdd 0 sg13g2_inv_1
xl9 ql9 q9 vdd 0 sg13g2_inv_1
xl10 ql10 q10 vdd 0 sg13g2_inv_1
xl11 ql11 q11 vdd 0 sg13g2_inv_1
xl12 ql12 q12 vdd 0 sg13g2_inv_1
xl13 ql13 q13 vdd 0 sg13g2_inv_1
xl14 ql14 q14 vdd 0 sg13g2_inv_1
xl15 ql15 q15 vdd 0 sg13g2_inv_1

* every trial starts from the operating point with the latch low, as in the trim bench
.ic v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0 v(q8)=0 v(q9)=0 v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0

.options reltol=1e-3 method=gear
.control
set num_threads=1
save v(q1) v(q15)
let vh = @vsup[dc]
compose temps values -40 27 125
let window = 0.016
let steps = 8
let lo = 0
let hi = 0
let vt = 0
let above = 0
let tap = 0
let p = 0
let t = 0
let x = 0
let step = 0
echo window_mv = 16
echo steps = 8

let j = 0
foreach tname m40 27 125
  let t = temps[j]
  option temp = $&t
  foreach n 1 15
    let tap = 0.65 + 0.025 * $n
    let lo = tap - window
    let hi = tap + window
    let step = 0
    while step lt steps
      let vt = (lo + hi) / 2
      alter vv dc = $&vt
      * two evaluations at the trial input, and only the second is read because the
      * pair's source floats in reset
      tran 20p 7.62n
      meas tran q_now find v(q{$n}) at=7.6n
      let const.above = q_now gt vh / 2
      set trial_plot = $curplot
      setplot const
      destroy $trial_plot
      let hi = above * vt + (1 - above) * hi
      let lo = above * lo + (1 - above) * vt
      let step = step + 1
    end
    let x = 1000 * ((lo + hi) / 2 - tap)
    echo core_threshold_t{$n}_{$tname}_mv = $&x
  end
  let j = j + 1
end
.endc
.end
