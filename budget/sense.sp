akacat budget: threshold shifts when one device's threshold moves by three kit sigmas, seven comparators at one tap, 27 C

.include setup.sp
.include sg13g2_stdcell.spice
.include clock_driver.spice
.include comparator.spice

.param vrefp=1.05 vrefn=0.65
.param lsb={(vrefp-vrefn)/16}
.param r_seg_l=21.3u
.temp 27

* the run's tap and group of moves, from setup.sp
vtap_number tap_number 0 dc {tap}
vgroup group 0 dc {group}

* the trim bench's clock and networks, with all seven comparators at the run's tap
vsup avdd 0 {vdd}

* clock driver loaded as in the core, fed straight from the source. With the kit's
* buffer in front, its inner node stopped the transient (timestep too small) in 6 to 9
* of 30 mismatch samples at tt_1v20_27
vclk clk_src 0 pulse(0 {vdd} 0.2n 100p 100p 2.4n 5n)
* a breakpoint at every read time
vmark mark 0 pulse(0 1 3.2n 10p 10p 1n 5n)
rmark mark 0 1k
xdrv clk_src clk_cmp avdd 0 clock_driver
cw_clk clk_cmp 0 0.3p
vcal cal 0 dc 0

vt1 ts1 0 {vrefn+tap*lsb}
xrt1 ts1 tap1 0 rsil w=1u l={tap*(16-tap)/2*r_seg_l} m=1 b=0
xct1 tap1 0 cap_cmim w=70u l=70u m=1
vv1 vs1 0 dc {vrefn+tap*lsb}
rv1 vs1 vin1 1.5k
cv1 vin1 0 3f
xc1 vin1 tap1 clk_cmp cal e1_in0 e1_in1 e1_in2 e1_ref0 e1_ref1 e1_ref2 q1 avdd 0 comparator
xl1 ql1 q1 avdd 0 sg13g2_inv_1
ve1_in0 e1_in0 0 dc 0
ve1_in1 e1_in1 0 dc 0
ve1_in2 e1_in2 0 dc 0
ve1_ref0 e1_ref0 0 dc 0
ve1_ref1 e1_ref1 0 dc 0
ve1_ref2 e1_ref2 0 dc 0

vt2 ts2 0 {vrefn+tap*lsb}
xrt2 ts2 tap2 0 rsil w=1u l={tap*(16-tap)/2*r_seg_l} m=1 b=0
xct2 tap2 0 cap_cmim w=70u l=70u m=1
vv2 vs2 0 dc {vrefn+tap*lsb}
rv2 vs2 vin2 1.5k
cv2 vin2 0 3f
xc2 vin2 tap2 clk_cmp cal e2_in0 e2_in1 e2_in2 e2_ref0 e2_ref1 e2_ref2 q2 avdd 0 comparator
xl2 ql2 q2 avdd 0 sg13g2_inv_1
ve2_in0 e2_in0 0 dc 0
ve2_in1 e2_in1 0 dc 0
ve2_in2 e2_in2 0 dc 0
ve2_ref0 e2_ref0 0 dc 0
ve2_ref1 e2_ref1 0 dc 0
ve2_ref2 e2_ref2 0 dc 0

vt3 ts3 0 {vrefn+tap*lsb}
xrt3 ts3 tap3 0 rsil w=1u l={tap*(16-tap)/2*r_seg_l} m=1 b=0
xct3 tap3 0 cap_cmim w=70u l=70u m=1
vv3 vs3 0 dc {vrefn+tap*lsb}
rv3 vs3 vin3 1.5k
cv3 vin3 0 3f
xc3 vin3 tap3 clk_cmp cal e3_in0 e3_in1 e3_in2 e3_ref0 e3_ref1 e3_ref2 q3 avdd 0 comparator
xl3 ql3 q3 avdd 0 sg13g2_inv_1
ve3_in0 e3_in0 0 dc 0
ve3_in1 e3_in1 0 dc 0
ve3_in2 e3_in2 0 dc 0
ve3_ref0 e3_ref0 0 dc 0
ve3_ref1 e3_ref1 0 dc 0
ve3_ref2 e3_ref2 0 dc 0

vt4 ts4 0 {vrefn+tap*lsb}
xrt4 ts4 tap4 0 rsil w=1u l={tap*(16-tap)/2*r_seg_l} m=1 b=0
xct4 tap4 0 cap_cmim w=70u l=70u m=1
vv4 vs4 0 dc {vrefn+tap*lsb}
rv4 vs4 vin4 1.5k
cv4 vin4 0 3f
xc4 vin4 tap4 clk_cmp cal e4_in0 e4_in1 e4_in2 e4_ref0 e4_ref1 e4_ref2 q4 avdd 0 comparator
xl4 ql4 q4 avdd 0 sg13g2_inv_1
ve4_in0 e4_in0 0 dc 0
ve4_in1 e4_in1 0 dc 0
ve4_in2 e4_in2 0 dc 0
ve4_ref0 e4_ref0 0 dc 0
ve4_ref1 e4_ref1 0 dc 0
ve4_ref2 e4_ref2 0 dc 0

vt5 ts5 0 {vrefn+tap*lsb}
xrt5 ts5 tap5 0 rsil w=1u l={tap*(16-tap)/2*r_seg_l} m=1 b=0
xct5 tap5 0 cap_cmim w=70u l=70u m=1
vv5 vs5 0 dc {vrefn+tap*lsb}
rv5 vs5 vin5 1.5k
cv5 vin5 0 3f
xc5 vin5 tap5 clk_cmp cal e5_in0 e5_in1 e5_in2 e5_ref0 e5_ref1 e5_ref2 q5 avdd 0 comparator
xl5 ql5 q5 avdd 0 sg13g2_inv_1
ve5_in0 e5_in0 0 dc 0
ve5_in1 e5_in1 0 dc 0
ve5_in2 e5_in2 0 dc 0
ve5_ref0 e5_ref0 0 dc 0
ve5_ref1 e5_ref1 0 dc 0
ve5_ref2 e5_ref2 0 dc 0

vt6 ts6 0 {vrefn+tap*lsb}
xrt6 ts6 tap6 0 rsil w=1u l={tap*(16-tap)/2*r_seg_l} m=1 b=0
xct6 tap6 0 cap_cmim w=70u l=70u m=1
vv6 vs6 0 dc {vrefn+tap*lsb}
rv6 vs6 vin6 1.5k
cv6 vin6 0 3f
xc6 vin6 tap6 clk_cmp cal e6_in0 e6_in1 e6_in2 e6_ref0 e6_ref1 e6_ref2 q6 avdd 0 comparator
xl6 ql6 q6 avdd 0 sg13g2_inv_1
ve6_in0 e6_in0 0 dc 0
ve6_in1 e6_in1 0 dc 0
ve6_in2 e6_in2 0 dc 0
ve6_ref0 e6_ref0 0 dc 0
ve6_ref1 e6_ref1 0 dc 0
ve6_ref2 e6_ref2 0 dc 0

vt7 ts7 0 {vrefn+tap*lsb}
xrt7 ts7 tap7 0 rsil w=1u l={tap*(16-tap)/2*r_seg_l} m=1 b=0
xct7 tap7 0 cap_cmim w=70u l=70u m=1
vv7 vs7 0 dc {vrefn+tap*lsb}
rv7 vs7 vin7 1.5k
cv7 vin7 0 3f
xc7 vin7 tap7 clk_cmp cal e7_in0 e7_in1 e7_in2 e7_ref0 e7_ref1 e7_ref2 q7 avdd 0 comparator
xl7 ql7 q7 avdd 0 sg13g2_inv_1
ve7_in0 e7_in0 0 dc 0
ve7_in1 e7_in1 0 dc 0
ve7_in2 e7_in2 0 dc 0
ve7_ref0 e7_ref0 0 dc 0
ve7_ref1 e7_ref1 0 dc 0
ve7_ref2 e7_ref2 0 dc 0

* the latch starts low, not at its metastable operating point
.ic v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0

* gear at a tighter tolerance than the trim bench's, because the bench's trapezoidal
* integration stopped a seven-tap step run with 'timestep too small' at ff_1v32_m40
.options reltol=1e-4 method=gear
.control
set num_threads=1
set slots = ( 1 2 3 4 5 6 7 )
save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
let vh = @vsup[dc]
let tap = vector(7)
let i = 0
foreach k $slots
  let tap[i] = @vt{$k}[dc]
  let i = i + 1
end

* the group is rounded, because a parameter reaches the control section with a rounding
* error (3 reads as 3.0000000000000004)
let group = floor(@vgroup[dc] + 0.5)

* groups of moves, one device a comparator, with the kind of each (1 nmos, 2 pmos). Slot
* 1 moves nothing and is the reference for its code, and so is every other slot of kind 0.
let known = 0
if group = 1
  set moves = ( none xpair.xm_in xpair.xm_ref xpair.xl_in xpair.xl_ref xpair.xm_tail xpair.xm_diode )
  set kinds = ( 0 1 1 2 2 1 1 )
  set codes = ( 0 0 0 0 0 0 0 )
  let known = 1
end
if group = 2
  set moves = ( none xpair.xm_ref_bias xlatch.xr_out_in xlatch.xr_out_ref xlatch.xr_x_in xlatch.xr_x_ref xlatch.xp_in )
  set kinds = ( 0 2 2 2 2 2 2 )
  set codes = ( 0 0 0 0 0 0 0 )
  let known = 1
end
if group = 3
  set moves = ( none xlatch.xp_ref xlatch.xn_in xlatch.xn_ref xlatch.xa_in xlatch.xa_ref xlatch.xm_tail )
  set kinds = ( 0 2 1 1 1 1 1 )
  set codes = ( 0 0 0 0 0 0 0 )
  let known = 1
end
if group = 4
  set moves = ( none xpair.xs_in0 xpair.xs_in1 xpair.xs_in2 xpair.xs_ref0 xpair.xs_ref1 xpair.xs_ref2 )
  set kinds = ( 0 1 1 1 1 1 1 )
  set codes = ( 0 0 0 0 0 0 0 )
  let known = 1
end
if group = 5
  set moves = ( none xsr.xpa_q xsr.xpb_q xsr.xna_q xsr.xnb_q xsr.xpa_qn xsr.xpb_qn )
  set kinds = ( 0 2 2 1 1 2 2 )
  set codes = ( 0 0 0 0 0 0 0 )
  let known = 1
end
if group = 6
  set moves = ( none xsr.xna_qn xsr.xnb_qn xsr.xpb1_s xsr.xnb1_s xsr.xpb2_s xsr.xnb2_s )
  set kinds = ( 0 1 1 2 1 2 1 )
  set codes = ( 0 0 0 0 0 0 0 )
  let known = 1
end
if group = 7
  set moves = ( none xsr.xpb1_r xsr.xnb1_r xsr.xpb2_r xsr.xnb2_r none none )
  set kinds = ( 0 2 1 2 1 0 0 )
  set codes = ( 0 0 0 0 0 0 0 )
  let known = 1
end
if group = 8
  set moves = ( none xpair.xs_ref0 xpair.xs_ref1 none xpair.xs_ref2 none none )
  set kinds = ( 0 1 1 0 1 0 0 )
  set codes = ( -3 -3 -3 -4 -4 -3 -4 )
  let known = 1
end
if group = 9
  set moves = ( none xpair.xs_in0 xpair.xs_in1 none xpair.xs_in2 none none )
  set kinds = ( 0 1 1 0 1 0 0 )
  set codes = ( 3 3 3 4 4 3 4 )
  let known = 1
end
if known = 0
  echo sense: group $&group is not defined, no figure is printed
  quit 1
end
echo group = $&group

* i_d/g_m of the preamp devices at the operating point of slot 1, before any move
op
foreach d xpair.xm_in xpair.xm_ref xpair.xm_tail xpair.xm_diode
  let x = 1000 * @n.xc1.{$d}.nsg13_lv_nmos[ids] / @n.xc1.{$d}.nsg13_lv_nmos[gm]
  echo idgm_{$d}_mv = $&x
end
foreach d xpair.xl_in xpair.xl_ref xpair.xm_ref_bias
  let x = 1000 * @n.xc1.{$d}.nsg13_lv_pmos[ids] / @n.xc1.{$d}.nsg13_lv_pmos[gm]
  echo idgm_{$d}_mv = $&x
end
setplot const

* codes and moves. Each move is three kit sigmas of the device's threshold, from its own
* width and length as the kit's mismatch library computes them.
let code = vector(7) * 0
let kind = vector(7) * 0
let delta = vector(7) * 0
let i = 0
foreach k $slots
  set move = $moves[$k]
  let code[i] = $codes[$k]
  let kind[i] = $kinds[$k]
  if kind[i] = 1
    let area = @n.xc{$k}.{$move}.nsg13_lv_nmos[w] * @n.xc{$k}.{$move}.nsg13_lv_nmos[l] * 1e12
    let delta[i] = 3 * 3.9e-3 / sqrt(area)
  end
  if kind[i] = 2
    let area = @n.xc{$k}.{$move}.nsg13_lv_pmos[w] * @n.xc{$k}.{$move}.nsg13_lv_pmos[l] * 1e12
    let delta[i] = 3 * 2.2e-3 / sqrt(area)
  end
  let i = i + 1
end

* every cycle is one evaluation, read at the first time point past 3.2 ns after its
* clock edge as in the trim bench, and the first is discarded
let above = 0 * tap
let threshold = 0 * tap
let x = 0
let failed = 0

* bisection state; a round that ends on an edge of its window widens past that edge.
* Each window is centred where a 2.5 mV unit step would put the threshold.
let lo = tap - 0.008 - 0.0025 * code
let hi = lo + 0.016
let lo0 = lo
let hi0 = hi
let vt = tap
let done = 0 * tap
let rounds = 0 * tap
let trial = 0
let steps = 7
let max_rounds = 4

let skip = 1
let cycle = 0
let period = 5e-9
let t_read = 3.2e-9
let late = 0.5e-9
let n_read = 0
let finished = 0

* codes and moves of the slots
let i = 0
foreach k $slots
  set move = $moves[$k]
  let cmag = code[i] * (1 - 2 * (code[i] lt 0))
  let b2 = floor(cmag / 4)
  let b1 = floor(cmag / 2) - 2 * b2
  let b0 = cmag - 2 * floor(cmag / 2)
  let pos = vh * (code[i] gt 0)
  let neg = vh * (code[i] lt 0)
  let x = pos * b0
  alter ve{$k}_in0 dc = $&x
  let x = pos * b1
  alter ve{$k}_in1 dc = $&x
  let x = pos * b2
  alter ve{$k}_in2 dc = $&x
  let x = neg * b0
  alter ve{$k}_ref0 dc = $&x
  let x = neg * b1
  alter ve{$k}_ref1 dc = $&x
  let x = neg * b2
  alter ve{$k}_ref2 dc = $&x
  let x = delta[i]
  if kind[i] = 1
    alter @n.xc{$k}.{$move}.nsg13_lv_nmos[delvto] = $&x
  end
  if kind[i] = 2
    alter @n.xc{$k}.{$move}.nsg13_lv_pmos[delvto] = $&x
  end
  let i = i + 1
end

while finished = 0

  let vt = (lo + hi) / 2
  let i = 0
  foreach k $slots
    let x = vt[i]
    alter vv{$k} dc = $&x
    let i = i + 1
  end

  * 'time >' cannot be stepped over, where 'time =' needs a point exactly at the stop
  let t_stop = cycle * period + t_read
  delete all
  stop when time > $&t_stop
  if cycle = 0
    tran 100p 2u
  else
    resume
  end
  let n_read = length(time) - 1
  if time[n_read] lt t_stop or time[n_read] gt t_stop + late
    echo sense: the transient did not stop within 0.5 ns past its read time, no figure is printed
    let failed = 1
    break
  end
  let reached = floor(time[n_read] * 1e9)
  echo progress: sense run at $&reached ns >> progress.log
  let i = 0
  foreach k $slots
    let x = v(q{$k})[n_read]
    let above[i] = x gt vh / 2
    let i = i + 1
  end
  let cycle = cycle + 1

  if skip gt 0
    let skip = skip - 1
  else
    let live = 1 - done
    let hi = live * (above * vt + (1 - above) * hi) + done * hi
    let lo = live * (above * lo + (1 - above) * vt) + done * lo
    let trial = trial + 1
    if trial ge steps
      let trial = 0
      let low_edge = live * (lo eq lo0)
      let high_edge = live * (hi eq hi0)
      let done = done + live * (1 - low_edge) * (1 - high_edge)
      let width = hi0 - lo0
      let lo0 = lo0 - low_edge * width + high_edge * (width - width / 16)
      let hi0 = hi0 + high_edge * width + low_edge * (width / 16 - width)
      let lo = low_edge * lo0 + high_edge * lo0 + (1 - low_edge - high_edge) * lo
      let hi = low_edge * hi0 + high_edge * hi0 + (1 - low_edge - high_edge) * hi
      let rounds = rounds + low_edge + high_edge
      if vecmax(rounds) gt max_rounds
        echo sense: a bisection left its widest window, no figure is printed
        let failed = 1
        break
      end
      if vecmin(done) gt 0
        let threshold = (lo + hi) / 2 - tap
        let finished = 1
      end
    end
  end

end
let points = n_read + 1
echo sense: $&points time points in 1 attempt

if failed = 0
  let x = floor(@vtap_number[dc] + 0.5)
  echo tap = $&x
  let i = 0
  foreach k $slots
    set move = $moves[$k]
    let x = code[i]
    echo code_s{$k}_{$move} = $&x
    let x = 1000 * delta[i]
    echo delta_s{$k}_{$move}_mv = $&x
    let x = 1000 * threshold[i]
    echo threshold_s{$k}_{$move}_mv = $&x
    let i = i + 1
  end
end
.endc
.end
