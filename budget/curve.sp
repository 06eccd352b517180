akacat budget: threshold against tap-side code at taps 1 and 15, at -40, 27 and 125 C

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

* clock as in the trim bench, with codes 0 and -4 measured in step.sp
vclk clk_src 0 pulse(0 {vdd} 0.2n 50p 50p 2.45n 5n)
xbuf clk_buf clk_src vdd 0 sg13g2_buf_4
xdrv clk_buf clk_cmp vdd 0 clock_driver
cw_clk clk_cmp 0 0.3p
vcal cal 0 dc 0

* comparators 1 to 6 at tap 1 with codes -1, -2, -3, -5, -6 and -7, 7 to 12 the same at tap 15
vt1 ts1 0 {vrefn+1*lsb}
xrt1 ts1 tap1 0 rsil w=1u l={7.5*r_seg_l} m=1 b=0
xct1 tap1 0 cap_cmim w=70u l=70u m=1
vv1 vs1 0 dc {vrefn+1*lsb}
rv1 vs1 vin1 1.5k
cv1 vin1 0 3f
xc1 vin1 tap1 clk_cmp cal 0 0 0 vdd 0 0 q1 vdd 0 comparator wu=0.45u
xl1 ql1 q1 vdd 0 sg13g2_inv_1

vt2 ts2 0 {vrefn+1*lsb}
xrt2 ts2 tap2 0 rsil w=1u l={7.5*r_seg_l} m=1 b=0
xct2 tap2 0 cap_cmim w=70u l=70u m=1
vv2 vs2 0 dc {vrefn+1*lsb}
rv2 vs2 vin2 1.5k
cv2 vin2 0 3f
xc2 vin2 tap2 clk_cmp cal 0 0 0 0 vdd 0 q2 vdd 0 comparator wu=0.45u
xl2 ql2 q2 vdd 0 sg13g2_inv_1

vt3 ts3 0 {vrefn+1*lsb}
xrt3 ts3 tap3 0 rsil w=1u l={7.5*r_seg_l} m=1 b=0
xct3 tap3 0 cap_cmim w=70u l=70u m=1
vv3 vs3 0 dc {vrefn+1*lsb}
rv3 vs3 vin3 1.5k
cv3 vin3 0 3f
xc3 vin3 tap3 clk_cmp cal 0 0 0 vdd vdd 0 q3 vdd 0 comparator wu=0.45u
xl3 ql3 q3 vdd 0 sg13g2_inv_1

vt4 ts4 0 {vrefn+1*lsb}
xrt4 ts4 tap4 0 rsil w=1u l={7.5*r_seg_l} m=1 b=0
xct4 tap4 0 cap_cmim w=70u l=70u m=1
vv4 vs4 0 dc {vrefn+1*lsb}
rv4 vs4 vin4 1.5k
cv4 vin4 0 3f
xc4 vin4 tap4 clk_cmp cal 0 0 0 vdd 0 vdd q4 vdd 0 comparator wu=0.45u
xl4 ql4 q4 vdd 0 sg13g2_inv_1

vt5 ts5 0 {vrefn+1*lsb}
xrt5 ts5 tap5 0 rsil w=1u l={7.5*r_seg_l} m=1 b=0
xct5 tap5 0 cap_cmim w=70u l=70u m=1
vv5 vs5 0 dc {vrefn+1*lsb}
rv5 vs5 vin5 1.5k
cv5 vin5 0 3f
xc5 vin5 tap5 clk_cmp cal 0 0 0 0 vdd vdd q5 vdd 0 comparator wu=0.45u
xl5 ql5 q5 vdd 0 sg13g2_inv_1

vt6 ts6 0 {vrefn+1*lsb}
xrt6 ts6 tap6 0 rsil w=1u l={7.5*r_seg_l} m=1 b=0
xct6 tap6 0 cap_cmim w=70u l=70u m=1
vv6 vs6 0 dc {vrefn+1*lsb}
rv6 vs6 vin6 1.5k
cv6 vin6 0 3f
xc6 vin6 tap6 clk_cmp cal 0 0 0 vdd vdd vdd q6 vdd 0 comparator wu=0.45u
xl6 ql6 q6 vdd 0 sg13g2_inv_1

vt7 ts7 0 {vrefn+15*lsb}
xrt7 ts7 tap7 0 rsil w=1u l={7.5*r_seg_l} m=1 b=0
xct7 tap7 0 cap_cmim w=70u l=70u m=1
vv7 vs7 0 dc {vrefn+15*lsb}
rv7 vs7 vin7 1.5k
cv7 vin7 0 3f
xc7 vin7 tap7 clk_cmp cal 0 0 0 vdd 0 0 q7 vdd 0 comparator wu=0.28u
xl7 ql7 q7 vdd 0 sg13g2_inv_1

vt8 ts8 0 {vrefn+15*lsb}
xrt8 ts8 tap8 0 rsil w=1u l={7.5*r_seg_l} m=1 b=0
xct8 tap8 0 cap_cmim w=70u l=70u m=1
vv8 vs8 0 dc {vrefn+15*lsb}
rv8 vs8 vin8 1.5k
cv8 vin8 0 3f
xc8 vin8 tap8 clk_cmp cal 0 0 0 0 vdd 0 q8 vdd 0 comparator wu=0.28u
xl8 ql8 q8 vdd 0 sg13g2_inv_1

vt9 ts9 0 {vrefn+15*lsb}
xrt9 ts9 tap9 0 rsil w=1u l={7.5*r_seg_l} m=1 b=0
xct9 tap9 0 cap_cmim w=70u l=70u m=1
vv9 vs9 0 dc {vrefn+15*lsb}
rv9 vs9 vin9 1.5k
cv9 vin9 0 3f
xc9 vin9 tap9 clk_cmp cal 0 0 0 vdd vdd 0 q9 vdd 0 comparator wu=0.28u
xl9 ql9 q9 vdd 0 sg13g2_inv_1

vt10 ts10 0 {vrefn+15*lsb}
xrt10 ts10 tap10 0 rsil w=1u l={7.5*r_seg_l} m=1 b=0
xct10 tap10 0 cap_cmim w=70u l=70u m=1
vv10 vs10 0 dc {vrefn+15*lsb}
rv10 vs10 vin10 1.5k
cv10 vin10 0 3f
xc10 vin10 tap10 clk_cmp cal 0 0 0 vdd 0 vdd q10 vdd 0 comparator wu=0.28u
xl10 ql10 q10 vdd 0 sg13g2_inv_1

vt11 ts11 0 {vrefn+15*lsb}
xrt11 ts11 tap11 0 rsil w=1u l={7.5*r_seg_l} m=1 b=0
xct11 tap11 0 cap_cmim w=70u l=70u m=1
vv11 vs11 0 dc {vrefn+15*lsb}
rv11 vs11 vin11 1.5k
cv11 vin11 0 3f
xc11 vin11 tap11 clk_cmp cal 0 0 0 0 vdd vdd q11 vdd 0 comparator wu=0.28u
xl11 ql11 q11 vdd 0 sg13g2_inv_1

vt12 ts12 0 {vrefn+15*lsb}
xrt12 ts12 tap12 0 rsil w=1u l={7.5*r_seg_l} m=1 b=0
xct12 tap12 0 cap_cmim w=70u l=70u m=1
vv12 vs12 0 dc {vrefn+15*lsb}
rv12 vs12 vin12 1.5k
cv12 vin12 0 3f
xc12 vin12 tap12 clk_cmp cal 0 0 0 vdd vdd vdd q12 vdd 0 comparator wu=0.28u
xl12 ql12 q12 vdd 0 sg13g2_inv_1

* every trial starts from the operating point with the latch low, as in the trim bench
.ic v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0 v(q8)=0 v(q9)=0 v(q10)=0 v(q11)=0 v(q12)=0

.options reltol=1e-3 method=gear
.control
set num_threads=1
save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12)
let vh = @vsup[dc]
let tap = vector(12)
let i = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12
  let tap[i] = @vt{$n}[dc]
  let i = i + 1
end
compose temps values -40 27 125
let window = 0.048
let steps = 10
let lo = tap
let hi = tap
let vt = tap
let above = 0 * tap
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
  let lo = tap - window
  let hi = tap + window
  let step = 0
  while step lt steps
    let vt = (lo + hi) / 2
    let i = 0
    foreach n 1 2 3 4 5 6 7 8 9 10 11 12
      let t = vt[i]
      alter vv{$n} dc = $&t
      let i = i + 1
    end
    * two evaluations at the trial input, and only the second is read because the
    * pair's source floats in reset
    tran 20p 7.62n
    let i = 0
    foreach n 1 2 3 4 5 6 7 8 9 10 11 12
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

  let x = 1000 * ((lo + hi) / 2 - tap)
  let i = 0
  foreach tapname 1 15
    foreach code m1 m2 m3 m5 m6 m7
      let p = x[i]
      echo threshold_t{$tapname}_c{$code}_{$tname}_mv = $&p
      let i = i + 1
    end
  end
  let j = j + 1
end
.endc
.end
