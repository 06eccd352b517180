akacat trim: offset, start-up search at 27 C, residual, and the held code at -40 and 125 C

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

* taps: first and last of each tap group, and tap 8, with the group's unit slice.
* Each tap sees r n (16 - n) / 2 of rsil for the fifteen simultaneous kicks, with its
* decoupling capacitor, and vin sees its 1.5 kohm share of the 100 ohm line and its
* 3 fF share of the line wire.
vt1 ts1 0 {vrefn+1*lsb}
xrt1 ts1 tap1 0 rsil w=1u l={7.5*r_seg_l} m=1 b=0
xct1 tap1 0 cap_cmim w=70u l=70u m=1
vv1 vs1 0 dc {vrefn+1*lsb}
rv1 vs1 vin1 1.5k
cv1 vin1 0 3f
xc1 vin1 tap1 clk_cmp cal e1_in0 e1_in1 e1_in2 e1_ref0 e1_ref1 e1_ref2 q1 avdd 0 comparator wu=0.45u
xl1 ql1 q1 avdd 0 sg13g2_inv_1
ve1_in0 e1_in0 0 dc 0
ve1_in1 e1_in1 0 dc 0
ve1_in2 e1_in2 0 dc 0
ve1_ref0 e1_ref0 0 dc 0
ve1_ref1 e1_ref1 0 dc 0
ve1_ref2 e1_ref2 0 dc 0

vt5 ts5 0 {vrefn+5*lsb}
xrt5 ts5 tap5 0 rsil w=1u l={27.5*r_seg_l} m=1 b=0
xct5 tap5 0 cap_cmim w=70u l=70u m=1
vv5 vs5 0 dc {vrefn+5*lsb}
rv5 vs5 vin5 1.5k
cv5 vin5 0 3f
xc5 vin5 tap5 clk_cmp cal e5_in0 e5_in1 e5_in2 e5_ref0 e5_ref1 e5_ref2 q5 avdd 0 comparator wu=0.45u
xl5 ql5 q5 avdd 0 sg13g2_inv_1
ve5_in0 e5_in0 0 dc 0
ve5_in1 e5_in1 0 dc 0
ve5_in2 e5_in2 0 dc 0
ve5_ref0 e5_ref0 0 dc 0
ve5_ref1 e5_ref1 0 dc 0
ve5_ref2 e5_ref2 0 dc 0

vt6 ts6 0 {vrefn+6*lsb}
xrt6 ts6 tap6 0 rsil w=1u l={30*r_seg_l} m=1 b=0
xct6 tap6 0 cap_cmim w=70u l=70u m=1
vv6 vs6 0 dc {vrefn+6*lsb}
rv6 vs6 vin6 1.5k
cv6 vin6 0 3f
xc6 vin6 tap6 clk_cmp cal e6_in0 e6_in1 e6_in2 e6_ref0 e6_ref1 e6_ref2 q6 avdd 0 comparator wu=0.35u
xl6 ql6 q6 avdd 0 sg13g2_inv_1
ve6_in0 e6_in0 0 dc 0
ve6_in1 e6_in1 0 dc 0
ve6_in2 e6_in2 0 dc 0
ve6_ref0 e6_ref0 0 dc 0
ve6_ref1 e6_ref1 0 dc 0
ve6_ref2 e6_ref2 0 dc 0

vt8 ts8 0 {vrefn+8*lsb}
xrt8 ts8 tap8 0 rsil w=1u l={32*r_seg_l} m=1 b=0
xct8 tap8 0 cap_cmim w=70u l=70u m=1
vv8 vs8 0 dc {vrefn+8*lsb}
rv8 vs8 vin8 1.5k
cv8 vin8 0 3f
xc8 vin8 tap8 clk_cmp cal e8_in0 e8_in1 e8_in2 e8_ref0 e8_ref1 e8_ref2 q8 avdd 0 comparator wu=0.35u
xl8 ql8 q8 avdd 0 sg13g2_inv_1
ve8_in0 e8_in0 0 dc 0
ve8_in1 e8_in1 0 dc 0
ve8_in2 e8_in2 0 dc 0
ve8_ref0 e8_ref0 0 dc 0
ve8_ref1 e8_ref1 0 dc 0
ve8_ref2 e8_ref2 0 dc 0

vt10 ts10 0 {vrefn+10*lsb}
xrt10 ts10 tap10 0 rsil w=1u l={30*r_seg_l} m=1 b=0
xct10 tap10 0 cap_cmim w=70u l=70u m=1
vv10 vs10 0 dc {vrefn+10*lsb}
rv10 vs10 vin10 1.5k
cv10 vin10 0 3f
xc10 vin10 tap10 clk_cmp cal e10_in0 e10_in1 e10_in2 e10_ref0 e10_ref1 e10_ref2 q10 avdd 0 comparator wu=0.35u
xl10 ql10 q10 avdd 0 sg13g2_inv_1
ve10_in0 e10_in0 0 dc 0
ve10_in1 e10_in1 0 dc 0
ve10_in2 e10_in2 0 dc 0
ve10_ref0 e10_ref0 0 dc 0
ve10_ref1 e10_ref1 0 dc 0
ve10_ref2 e10_ref2 0 dc 0

vt11 ts11 0 {vrefn+11*lsb}
xrt11 ts11 tap11 0 rsil w=1u l={27.5*r_seg_l} m=1 b=0
xct11 tap11 0 cap_cmim w=70u l=70u m=1
vv11 vs11 0 dc {vrefn+11*lsb}
rv11 vs11 vin11 1.5k
cv11 vin11 0 3f
xc11 vin11 tap11 clk_cmp cal e11_in0 e11_in1 e11_in2 e11_ref0 e11_ref1 e11_ref2 q11 avdd 0 comparator wu=0.28u
xl11 ql11 q11 avdd 0 sg13g2_inv_1
ve11_in0 e11_in0 0 dc 0
ve11_in1 e11_in1 0 dc 0
ve11_in2 e11_in2 0 dc 0
ve11_ref0 e11_ref0 0 dc 0
ve11_ref1 e11_ref1 0 dc 0
ve11_ref2 e11_ref2 0 dc 0

vt15 ts15 0 {vrefn+15*lsb}
xrt15 ts15 tap15 0 rsil w=1u l={7.5*r_seg_l} m=1 b=0
xct15 tap15 0 cap_cmim w=70u l=70u m=1
vv15 vs15 0 dc {vrefn+15*lsb}
rv15 vs15 vin15 1.5k
cv15 vin15 0 3f
xc15 vin15 tap15 clk_cmp cal e15_in0 e15_in1 e15_in2 e15_ref0 e15_ref1 e15_ref2 q15 avdd 0 comparator wu=0.28u
xl15 ql15 q15 avdd 0 sg13g2_inv_1
ve15_in0 e15_in0 0 dc 0
ve15_in1 e15_in1 0 dc 0
ve15_in2 e15_in2 0 dc 0
ve15_ref0 e15_ref0 0 dc 0
ve15_ref1 e15_ref1 0 dc 0
ve15_ref2 e15_ref2 0 dc 0

* the latch starts low, not at its metastable operating point
.ic v(q1)=0 v(q5)=0 v(q6)=0 v(q8)=0 v(q10)=0 v(q11)=0 v(q15)=0

.options reltol=1e-3 method=gear
.control
set num_threads=1
set taps = ( 1 5 6 8 10 11 15 )
save v(q1) v(q5) v(q6) v(q8) v(q10) v(q11) v(q15)
let vh = @vsup[dc]
let tap = vector(7)
let i = 0
foreach n $taps
  let tap[i] = @vt{$n}[dc]
  let i = i + 1
end

let code = 0 * tap
let lo = tap - 0.032
let hi = tap + 0.032
let vt = tap
let above = 0 * tap
let first = 0 * tap
let sgn = 0 * tap
let mag = 0 * tap
let keep = 0 * tap
let before = 0 * tap
let after = 0 * tap
let cold = 0 * tap
let hot = 0 * tap
let final = 0 * tap
let bit = 0
let x = 0
let t = 0
let qv = 0

* phases: 0 offset at code 0, 1 search in calibration, 2 residual, 3 at -40 C, 4 at 125 C
let phase = 0
let step = 0
let steps = 6
while phase lt 5

  * slice enables from the signed codes, and vin for the trial
  let cmag = abs(code)
  let b2 = floor(cmag / 4)
  let b1 = floor(cmag / 2) - 2 * b2
  let b0 = cmag - 2 * floor(cmag / 2)
  let pos = vh * (code gt 0)
  let neg = vh * (code lt 0)
  let vt = (lo + hi) / 2
  let i = 0
  foreach n $taps
    let x = pos[i] * b0[i]
    alter ve{$n}_in0 dc = $&x
    let x = pos[i] * b1[i]
    alter ve{$n}_in1 dc = $&x
    let x = pos[i] * b2[i]
    alter ve{$n}_in2 dc = $&x
    let x = neg[i] * b0[i]
    alter ve{$n}_ref0 dc = $&x
    let x = neg[i] * b1[i]
    alter ve{$n}_ref1 dc = $&x
    let x = neg[i] * b2[i]
    alter ve{$n}_ref2 dc = $&x
    let t = vt[i]
    alter vv{$n} dc = $&t
    let i = i + 1
  end

  * two evaluations at the trial input, read near the end of the second; the source
  * node of the pair floats in reset, so the first one only brings it to its cycle
  tran 20p 7.62n
  let i = 0
  foreach n $taps
    meas tran q_now find v(q{$n}) at=7.6n
    let const.qv = q_now
    let const.above[i] = q_now gt vh / 2
    let i = i + 1
  end
  set trial_plot = $curplot
  setplot const
  destroy $trial_plot

  * search: a 1 in calibration means the threshold is below the tap, so the code goes negative
  if phase = 1
    if step = 0
      let first = above
      let sgn = 1 - 2 * above
    else
      let keep = above eq first
      let mag = mag + bit * keep
    end
    let bit = 2 ^ (2 - step)
    if step lt 3
      let code = sgn * (mag + bit)
    else
      let code = sgn * mag
    end
  else
    let hi = above * vt + (1 - above) * hi
    let lo = above * lo + (1 - above) * vt
  end

  let step = step + 1
  if step ge steps
    if phase = 0
      let before = (lo + hi) / 2 - tap
    end
    if phase = 1
      let final = code + 0
    end
    if phase = 2
      let after = (lo + hi) / 2 - tap
    end
    if phase = 3
      let cold = (lo + hi) / 2 - tap
    end
    if phase = 4
      let hot = (lo + hi) / 2 - tap
    end

    let phase = phase + 1
    let step = 0
    let steps = 5
    let lo = tap - 0.016
    let hi = tap + 0.016
    if phase = 1
      let steps = 4
      alter vcal dc = $&vh
    end
    if phase = 2
      let lo = tap - 0.008
      let hi = tap + 0.008
      alter vcal dc = 0
    end
    if phase = 3
      option temp = -40
    end
    if phase = 4
      option temp = 125
    end
  end
end

* per-tap figures; the post script reports the worst of each under the row's name
let before = 1000 * before
let after = 1000 * after
let cold = 1000 * cold
let hot = 1000 * hot
let i = 0
foreach n $taps
  let x = final[i]
  echo trim_code_t{$n} = $&x
  let x = before[i]
  echo offset_before_t{$n}_mv = $&x
  let x = after[i]
  echo offset_after_t{$n}_mv = $&x
  let x = cold[i]
  echo offset_cold_t{$n}_mv = $&x
  let x = hot[i]
  echo offset_hot_t{$n}_mv = $&x
  let i = i + 1
end
.endc
.end
