akacat budget: offset at code 0 in calibration and in conversion, taps 1 and 15, at 27 C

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
vnormal normal 0 dc 0
vcal cal 0 dc {vdd}

* The offset is found by moving the threshold voltage of the main vin-side device, so
* that both modes are measured alike. Comparators 1 and 3 convert, and 2 and 4 sit in
* calibration with both gates on the tap.
vt1 ts1 0 {vrefn+1*lsb}
xrt1 ts1 tap1 0 rsil w=1u l={7.5*r_seg_l} m=1 b=0
xct1 tap1 0 cap_cmim w=70u l=70u m=1
vv1 vs1 0 dc {vrefn+1*lsb}
rv1 vs1 vin1 1.5k
cv1 vin1 0 3f
xc1 vin1 tap1 clk_cmp normal 0 0 0 0 0 0 q1 vdd 0 comparator wu=0.45u
xl1 ql1 q1 vdd 0 sg13g2_inv_1

vt2 ts2 0 {vrefn+1*lsb}
xrt2 ts2 tap2 0 rsil w=1u l={7.5*r_seg_l} m=1 b=0
xct2 tap2 0 cap_cmim w=70u l=70u m=1
vv2 vs2 0 dc {vrefn+1*lsb}
rv2 vs2 vin2 1.5k
cv2 vin2 0 3f
xc2 vin2 tap2 clk_cmp cal 0 0 0 0 0 0 q2 vdd 0 comparator wu=0.45u
xl2 ql2 q2 vdd 0 sg13g2_inv_1

vt3 ts3 0 {vrefn+15*lsb}
xrt3 ts3 tap3 0 rsil w=1u l={7.5*r_seg_l} m=1 b=0
xct3 tap3 0 cap_cmim w=70u l=70u m=1
vv3 vs3 0 dc {vrefn+15*lsb}
rv3 vs3 vin3 1.5k
cv3 vin3 0 3f
xc3 vin3 tap3 clk_cmp normal 0 0 0 0 0 0 q3 vdd 0 comparator wu=0.28u
xl3 ql3 q3 vdd 0 sg13g2_inv_1

vt4 ts4 0 {vrefn+15*lsb}
xrt4 ts4 tap4 0 rsil w=1u l={7.5*r_seg_l} m=1 b=0
xct4 tap4 0 cap_cmim w=70u l=70u m=1
vv4 vs4 0 dc {vrefn+15*lsb}
rv4 vs4 vin4 1.5k
cv4 vin4 0 3f
xc4 vin4 tap4 clk_cmp cal 0 0 0 0 0 0 q4 vdd 0 comparator wu=0.28u
xl4 ql4 q4 vdd 0 sg13g2_inv_1

* every trial starts from the operating point with the latch low, as in the trim bench
.ic v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0

.options reltol=1e-3 method=gear
.control
set num_threads=1
save v(q1) v(q2) v(q3) v(q4)
let vh = @vsup[dc]
let tap = vector(4)
let i = 0
foreach n 1 2 3 4
  let tap[i] = @vt{$n}[dc]
  let i = i + 1
end
let window = 0.016
let steps = 8
let lo = 0 * tap - window
let hi = 0 * tap + window
let shift = 0 * tap
let above = 0 * tap
let p = 0
let t = 0
let x = 0
let step = 0
echo window_mv = 16
echo steps = 8

while step lt steps
  let shift = (lo + hi) / 2
  let i = 0
  foreach n 1 2 3 4
    let x = shift[i]
    alter @n.xc{$n}.xpair.xm_in.nsg13_lv_nmos[delvto] = $&x
    let t = tap[i]
    alter vv{$n} dc = $&t
    let i = i + 1
  end
  * two evaluations at the trial input, and only the second is read because the
  * pair's source floats in reset
  tran 20p 7.62n
  let i = 0
  foreach n 1 2 3 4
    meas tran q_now find v(q{$n}) at=7.6n
    let const.above[i] = q_now gt vh / 2
    let i = i + 1
  end
  set trial_plot = $curplot
  setplot const
  destroy $trial_plot

  * a 1 says the threshold is still below the tap, so the shift that centres it is larger
  let lo = above * shift + (1 - above) * lo
  let hi = above * hi + (1 - above) * shift
  let step = step + 1
end

let x = -1000 * (lo + hi) / 2
let p = x[0]
echo offset_normal_t1_mv = $&p
let p = x[1]
echo offset_cal_t1_mv = $&p
let p = x[2]
echo offset_normal_t15_mv = $&p
let p = x[3]
echo offset_cal_t15_mv = $&p
.endc
.end
