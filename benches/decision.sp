akacat decision: time from clock to output at 5 mV beyond the threshold, lowest and highest taps

.include $ROOT/spice/comparator.spice
.param lsb={(vrefp-vrefn)/16}
.param r_seg_l=21.3u

vsup avdd 0 {vdd}

* clock through a kit buffer and the clock driver, loaded as in the core
vclk clk_src 0 pulse(0 {vdd} 0.2n 50p 50p 2.45n 5n)
xbuf clk_buf clk_src avdd 0 sg13g2_buf_4
xdrv clk_buf clk_cmp avdd 0 clock_driver
cw_clk clk_cmp 0 0.3p
vcal cal 0 dc 0
ven en_off 0 dc 0

* taps with the ladder's kick resistance and decoupling, vin with its share of the line
vt1 ts1 0 {vrefn+1*lsb}
xrt1 ts1 tap1 0 rsil w=1u l={7.5*r_seg_l} m=1 b=0
xct1 tap1 0 cap_cmim w=70u l=70u m=1
vv1 vs1 0 pwl(0 {vrefn+1*lsb} 1u {vrefn+1*lsb})
rv1 vs1 vin1 1.5k
cv1 vin1 0 3f
xc1 vin1 tap1 clk_cmp cal en_off en_off en_off en_off en_off en_off q1 avdd 0 comparator wu=0.45u
xl1 ql1 q1 avdd 0 sg13g2_inv_1

vt15 ts15 0 {vrefn+15*lsb}
xrt15 ts15 tap15 0 rsil w=1u l={7.5*r_seg_l} m=1 b=0
xct15 tap15 0 cap_cmim w=70u l=70u m=1
vv15 vs15 0 pwl(0 {vrefn+15*lsb} 1u {vrefn+15*lsb})
rv15 vs15 vin15 1.5k
cv15 vin15 0 3f
xc15 vin15 tap15 clk_cmp cal en_off en_off en_off en_off en_off en_off q15 avdd 0 comparator wu=0.28u
xl15 ql15 q15 avdd 0 sg13g2_inv_1
.options reltol=1e-3 method=gear
.control
set num_threads=1
set taps = ( 1 15 )
save v(clk_cmp) v(q1) v(q15)
let vh = @vsup[dc]
let tap = vector(2)
let tap[0] = @vt1[dc]
let tap[1] = @vt15[dc]
let lo = tap - 0.032
let hi = tap + 0.032
let vt = tap
let above = 0 * tap
let x = 0
let p = 0
let t = 0

* threshold at code 0, previous decision low
let step = 0
while step lt 9
  let vt = (lo + hi) / 2
  let i = 0
  foreach n $taps
    let p = vt[i] - 0.04
    let t = vt[i]
    alter @vv{$n}[pwl] = [ 0 $&p 3.2e-9 $&p 3.3e-9 $&t ]
    let i = i + 1
  end
  tran 20p 7.6n
  let i = 0
  foreach n $taps
    meas tran q_now find v(q{$n}) at=7.55n
    let const.above[i] = q_now gt vh / 2
    let i = i + 1
  end
  set trial_plot = $curplot
  setplot const
  destroy $trial_plot
  let hi = above * vt + (1 - above) * hi
  let lo = above * lo + (1 - above) * vt
  let step = step + 1
end
let th = (lo + hi) / 2

* 5 mV above after a low decision, then 5 mV below after a high one;
* each time is printed under the row's name and judged on its own
foreach side 1 -1
  let i = 0
  foreach n $taps
    let p = th[i] - $side * 0.04
    let t = th[i] + $side * 0.005
    alter @vv{$n}[pwl] = [ 0 $&p 3.2e-9 $&p 3.3e-9 $&t ]
    let i = i + 1
  end
  tran 5p 7.6n
  if $side gt 0
    meas tran t_low trig v(clk_cmp) val=$&vh/2 td=5n rise=1 targ v(q1) val=$&vh/2 td=5n rise=1
    meas tran t_high trig v(clk_cmp) val=$&vh/2 td=5n rise=1 targ v(q15) val=$&vh/2 td=5n rise=1
  else
    meas tran t_low trig v(clk_cmp) val=$&vh/2 td=5n rise=1 targ v(q1) val=$&vh/2 td=5n fall=1
    meas tran t_high trig v(clk_cmp) val=$&vh/2 td=5n rise=1 targ v(q15) val=$&vh/2 td=5n fall=1
  end
  let x = t_low * 1e9
  echo time_low_ns = $&x
  let x = t_high * 1e9
  echo time_high_ns = $&x
end
.endc
.end
