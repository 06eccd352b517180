akacat budget: unit step at taps 1 and 15, decision time and integration time, at -40, 27 and 125 C

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include cat_pair.spice
.include strongarm.spice
.include sr_latch.spice
.include clock_driver.spice
.include comparator.spice

.param vdd=1.2 vrefp=1.05 vrefn=0.65
.param lsb={(vrefp-vrefn)/16}
.param r_seg_l=21.3u
.temp 27

vsup vdd 0 {vdd}

* clock as in the trim bench
vclk clk_src 0 pulse(0 {vdd} 0.2n 50p 50p 2.45n 5n)
xbuf clk_buf clk_src vdd 0 sg13g2_buf_4
xdrv clk_buf clk_cmp vdd 0 clock_driver
cw_clk clk_cmp 0 0.3p
vcal cal 0 dc 0

* comparators 1 to 3 at tap 1 with codes -4, 0 and +4, 4 to 6 the same at tap 15,
* each on its own copy of the trim bench's tap and vin networks
vt1 ts1 0 {vrefn+1*lsb}
xrt1 ts1 tap1 0 rsil w=1u l={7.5*r_seg_l} m=1 b=0
xct1 tap1 0 cap_cmim w=70u l=70u m=1
vv1 vs1 0 dc {vrefn+1*lsb}
rv1 vs1 vin1 1.5k
cv1 vin1 0 3f
xc1 vin1 tap1 clk_cmp cal 0 0 0 0 0 vdd q1 vdd 0 comparator wu=0.45u
xl1 ql1 q1 vdd 0 sg13g2_inv_1

vt2 ts2 0 {vrefn+1*lsb}
xrt2 ts2 tap2 0 rsil w=1u l={7.5*r_seg_l} m=1 b=0
xct2 tap2 0 cap_cmim w=70u l=70u m=1
vv2 vs2 0 dc {vrefn+1*lsb}
rv2 vs2 vin2 1.5k
cv2 vin2 0 3f
xc2 vin2 tap2 clk_cmp cal 0 0 0 0 0 0 q2 vdd 0 comparator wu=0.45u
xl2 ql2 q2 vdd 0 sg13g2_inv_1

vt3 ts3 0 {vrefn+1*lsb}
xrt3 ts3 tap3 0 rsil w=1u l={7.5*r_seg_l} m=1 b=0
xct3 tap3 0 cap_cmim w=70u l=70u m=1
vv3 vs3 0 dc {vrefn+1*lsb}
rv3 vs3 vin3 1.5k
cv3 vin3 0 3f
xc3 vin3 tap3 clk_cmp cal 0 0 vdd 0 0 0 q3 vdd 0 comparator wu=0.45u
xl3 ql3 q3 vdd 0 sg13g2_inv_1

vt4 ts4 0 {vrefn+15*lsb}
xrt4 ts4 tap4 0 rsil w=1u l={7.5*r_seg_l} m=1 b=0
xct4 tap4 0 cap_cmim w=70u l=70u m=1
vv4 vs4 0 dc {vrefn+15*lsb}
rv4 vs4 vin4 1.5k
cv4 vin4 0 3f
xc4 vin4 tap4 clk_cmp cal 0 0 0 0 0 vdd q4 vdd 0 comparator wu=0.28u
xl4 ql4 q4 vdd 0 sg13g2_inv_1

vt5 ts5 0 {vrefn+15*lsb}
xrt5 ts5 tap5 0 rsil w=1u l={7.5*r_seg_l} m=1 b=0
xct5 tap5 0 cap_cmim w=70u l=70u m=1
vv5 vs5 0 dc {vrefn+15*lsb}
rv5 vs5 vin5 1.5k
cv5 vin5 0 3f
xc5 vin5 tap5 clk_cmp cal 0 0 0 0 0 0 q5 vdd 0 comparator wu=0.28u
xl5 ql5 q5 vdd 0 sg13g2_inv_1

vt6 ts6 0 {vrefn+15*lsb}
xrt6 ts6 tap6 0 rsil w=1u l={7.5*r_seg_l} m=1 b=0
xct6 tap6 0 cap_cmim w=70u l=70u m=1
vv6 vs6 0 dc {vrefn+15*lsb}
rv6 vs6 vin6 1.5k
cv6 vin6 0 3f
xc6 vin6 tap6 clk_cmp cal 0 0 vdd 0 0 0 q6 vdd 0 comparator wu=0.28u
xl6 ql6 q6 vdd 0 sg13g2_inv_1

* every trial starts from the operating point with the latch low, as in the trim bench
.ic v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0

.options reltol=1e-3 method=gear
.control
set num_threads=1
save v(clk_cmp) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(xc2.d_in) v(xc5.d_in) v(xc2.out_in) v(xc5.out_in)
let vh = @vsup[dc]
let tap = vector(6)
let i = 0
foreach n 1 2 3 4 5 6
  let tap[i] = @vt{$n}[dc]
  let i = i + 1
end
compose temps values -40 27 125
compose overdrives values 0.001 0.01

let window = 0.048
let steps = 10
let lo = tap
let hi = tap
let vt = tap
let above = 0 * tap
let threshold = 0 * tap
let decision = vector(2)
let integration = vector(2)
let clock_high = 0
let x = 0
let p = 0
let t = 0
let step = 0
echo window_mv = 48
echo steps = 10

let j = 0
foreach tname m40 27 125
  let t = temps[j]
  option temp = $&t

  * bisection, with two evaluations a trial and only the second read, because the
  * pair's source floats in reset
  let lo = tap - window
  let hi = tap + window
  let step = 0
  while step lt steps
    let vt = (lo + hi) / 2
    let i = 0
    foreach n 1 2 3 4 5 6
      let t = vt[i]
      alter vv{$n} dc = $&t
      let i = i + 1
    end
    tran 20p 7.62n
    let i = 0
    foreach n 1 2 3 4 5 6
      meas tran q_now find v(q{$n}) at=7.6n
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
  let threshold = (lo + hi) / 2
  let x = 1000 * (threshold - tap)
  let i = 0
  foreach tapname 1 15
    foreach code m4 0 p4
      let p = x[i]
      echo threshold_t{$tapname}_c{$code}_{$tname}_mv = $&p
      let i = i + 1
    end
  end

  * decision time at code 0 for two overdrives, and the integration time and the
  * clock high time from the smaller one, all in the second evaluation. The decision is
  * read where out_in falls through 0.6 V, because the first evaluation may already have
  * set q, which then does not move. Integration is taken to end where d_in has fallen
  * 0.4 V, about the latch nmos threshold. A failed meas leaves the -1 in place.
  let k = 0
  foreach od 1 10
    let i = 0
    foreach n 1 2 3 4 5 6
      let t = threshold[i] + overdrives[k]
      alter vv{$n} dc = $&t
      let i = i + 1
    end
    tran 20p 8.4n
    let t_clk = -1
    let t_fall = -1
    let t_out2 = -1
    let t_out5 = -1
    let t_d2 = -1
    let t_d5 = -1
    meas tran t_clk when v(clk_cmp)=0.6 rise=2
    meas tran t_fall when v(clk_cmp)=0.6 fall=2
    meas tran t_out2 when v(xc2.out_in)=0.6 fall=2
    meas tran t_out5 when v(xc5.out_in)=0.6 fall=2
    meas tran t_d2 when v(xc2.d_in)=0.8 fall=2
    meas tran t_d5 when v(xc5.d_in)=0.8 fall=2
    let const.decision[0] = 1e9 * (t_out2 - t_clk) * (t_out2 gt 0) * (t_clk gt 0) - (t_out2 le 0) - (t_clk le 0)
    let const.decision[1] = 1e9 * (t_out5 - t_clk) * (t_out5 gt 0) * (t_clk gt 0) - (t_out5 le 0) - (t_clk le 0)
    let const.integration[0] = 1e9 * (t_d2 - t_clk) * (t_d2 gt 0) * (t_clk gt 0) - (t_d2 le 0) - (t_clk le 0)
    let const.integration[1] = 1e9 * (t_d5 - t_clk) * (t_d5 gt 0) * (t_clk gt 0) - (t_d5 le 0) - (t_clk le 0)
    let const.clock_high = 1e9 * (t_fall - t_clk) * (t_fall gt 0) * (t_clk gt 0) - (t_fall le 0) - (t_clk le 0)
    set trial_plot = $curplot
    setplot const
    destroy $trial_plot
    let p = decision[0]
    echo decision_t1_od{$od}_{$tname}_ns = $&p
    let p = decision[1]
    echo decision_t15_od{$od}_{$tname}_ns = $&p
    if k = 0
      let p = integration[0]
      echo integration_t1_{$tname}_ns = $&p
      let p = integration[1]
      echo integration_t15_{$tname}_ns = $&p
      let p = clock_high
      echo clock_high_{$tname}_ns = $&p
    end
    let k = k + 1
  end
  let j = j + 1
end
.endc
.end
