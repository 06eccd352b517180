akacat budget: thresholds of one trim code at the seven bench taps, at 27, -40 and 125 C, with the gate kicks at 27 C

.include setup.sp
.include sg13g2_stdcell.spice
.include clock_driver.spice
.include comparator.spice

.param vrefp=1.05 vrefn=0.65
.param lsb={(vrefp-vrefn)/16}
.param r_seg_l=21.3u
.temp 27

* the run's trim code, from setup.sp
vcode code 0 dc {code}

* the trim bench's netlist from here to the .ic line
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

* seven taps across the ladder. Each tap sees r n (16 - n) / 2 of rsil for the fifteen
* simultaneous kicks, with its decoupling capacitor, and vin sees its 1.5 kohm share of
* the 100 ohm line and its 3 fF share of the line wire.
vt1 ts1 0 {vrefn+1*lsb}
xrt1 ts1 tap1 0 rsil w=1u l={15/2*r_seg_l} m=1 b=0
xct1 tap1 0 cap_cmim w=70u l=70u m=1
vv1 vs1 0 dc {vrefn+1*lsb}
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

vt3 ts3 0 {vrefn+3*lsb}
xrt3 ts3 tap3 0 rsil w=1u l={39/2*r_seg_l} m=1 b=0
xct3 tap3 0 cap_cmim w=70u l=70u m=1
vv3 vs3 0 dc {vrefn+3*lsb}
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

vt5 ts5 0 {vrefn+5*lsb}
xrt5 ts5 tap5 0 rsil w=1u l={55/2*r_seg_l} m=1 b=0
xct5 tap5 0 cap_cmim w=70u l=70u m=1
vv5 vs5 0 dc {vrefn+5*lsb}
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

vt8 ts8 0 {vrefn+8*lsb}
xrt8 ts8 tap8 0 rsil w=1u l={64/2*r_seg_l} m=1 b=0
xct8 tap8 0 cap_cmim w=70u l=70u m=1
vv8 vs8 0 dc {vrefn+8*lsb}
rv8 vs8 vin8 1.5k
cv8 vin8 0 3f
xc8 vin8 tap8 clk_cmp cal e8_in0 e8_in1 e8_in2 e8_ref0 e8_ref1 e8_ref2 q8 avdd 0 comparator
xl8 ql8 q8 avdd 0 sg13g2_inv_1
ve8_in0 e8_in0 0 dc 0
ve8_in1 e8_in1 0 dc 0
ve8_in2 e8_in2 0 dc 0
ve8_ref0 e8_ref0 0 dc 0
ve8_ref1 e8_ref1 0 dc 0
ve8_ref2 e8_ref2 0 dc 0

vt11 ts11 0 {vrefn+11*lsb}
xrt11 ts11 tap11 0 rsil w=1u l={55/2*r_seg_l} m=1 b=0
xct11 tap11 0 cap_cmim w=70u l=70u m=1
vv11 vs11 0 dc {vrefn+11*lsb}
rv11 vs11 vin11 1.5k
cv11 vin11 0 3f
xc11 vin11 tap11 clk_cmp cal e11_in0 e11_in1 e11_in2 e11_ref0 e11_ref1 e11_ref2 q11 avdd 0 comparator
xl11 ql11 q11 avdd 0 sg13g2_inv_1
ve11_in0 e11_in0 0 dc 0
ve11_in1 e11_in1 0 dc 0
ve11_in2 e11_in2 0 dc 0
ve11_ref0 e11_ref0 0 dc 0
ve11_ref1 e11_ref1 0 dc 0
ve11_ref2 e11_ref2 0 dc 0

vt13 ts13 0 {vrefn+13*lsb}
xrt13 ts13 tap13 0 rsil w=1u l={39/2*r_seg_l} m=1 b=0
xct13 tap13 0 cap_cmim w=70u l=70u m=1
vv13 vs13 0 dc {vrefn+13*lsb}
rv13 vs13 vin13 1.5k
cv13 vin13 0 3f
xc13 vin13 tap13 clk_cmp cal e13_in0 e13_in1 e13_in2 e13_ref0 e13_ref1 e13_ref2 q13 avdd 0 comparator
xl13 ql13 q13 avdd 0 sg13g2_inv_1
ve13_in0 e13_in0 0 dc 0
ve13_in1 e13_in1 0 dc 0
ve13_in2 e13_in2 0 dc 0
ve13_ref0 e13_ref0 0 dc 0
ve13_ref1 e13_ref1 0 dc 0
ve13_ref2 e13_ref2 0 dc 0

vt15 ts15 0 {vrefn+15*lsb}
xrt15 ts15 tap15 0 rsil w=1u l={15/2*r_seg_l} m=1 b=0
xct15 tap15 0 cap_cmim w=70u l=70u m=1
vv15 vs15 0 dc {vrefn+15*lsb}
rv15 vs15 vin15 1.5k
cv15 vin15 0 3f
xc15 vin15 tap15 clk_cmp cal e15_in0 e15_in1 e15_in2 e15_ref0 e15_ref1 e15_ref2 q15 avdd 0 comparator
xl15 ql15 q15 avdd 0 sg13g2_inv_1
ve15_in0 e15_in0 0 dc 0
ve15_in1 e15_in1 0 dc 0
ve15_in2 e15_in2 0 dc 0
ve15_ref0 e15_ref0 0 dc 0
ve15_ref1 e15_ref1 0 dc 0
ve15_ref2 e15_ref2 0 dc 0

* the latch starts low, not at its metastable operating point
.ic v(q1)=0 v(q3)=0 v(q5)=0 v(q8)=0 v(q11)=0 v(q13)=0 v(q15)=0

* gear at a tighter tolerance than the trim bench's, because the bench's trapezoidal
* integration stopped a seven-tap step run with 'timestep too small' at ff_1v32_m40
.options reltol=1e-4 method=gear
.control
set num_threads=1
set taps = ( 1 3 5 8 11 13 15 )
save v(q1) v(q3) v(q5) v(q8) v(q11) v(q13) v(q15) v(clk_cmp)
foreach n $taps
  save v(xc{$n}.xpair.g_in) v(xc{$n}.xpair.gs_in0) v(xc{$n}.xpair.gs_in1) v(xc{$n}.xpair.gs_in2)
  save v(xc{$n}.xpair.g_ref) v(xc{$n}.xpair.gs_ref0) v(xc{$n}.xpair.gs_ref1) v(xc{$n}.xpair.gs_ref2)
end
let vh = @vsup[dc]
let tap = vector(7)
let i = 0
foreach n $taps
  let tap[i] = @vt{$n}[dc]
  let i = i + 1
end

* code bits, the same for every tap. The code is rounded, because a parameter reaches the
* control section with a rounding error (3 reads as 3.0000000000000004).
let code = floor(@vcode[dc] + 0.5)
let cmag = code * (1 - 2 * (code lt 0))
let b2 = floor(cmag / 4)
let b1 = floor(cmag / 2) - 2 * b2
let b0 = cmag - 2 * floor(cmag / 2)
let pos = vh * (code gt 0)
let neg = vh * (code lt 0)
set side = ref
if code gt 0
  set side = in
end
if cmag gt 7.5
  echo step: code $&code is out of range, no figure is printed
  quit 1
end
echo code = $&code

* every cycle is one evaluation, read at the first time point past 3.2 ns after its
* clock edge as in the trim bench. The SR latch holds the decision from then until the
* next evaluation. The first cycle of each temperature is discarded.
let above = 0 * tap
let threshold = 0 * tap
let warm = 0 * tap
let cold = 0 * tap
let hot = 0 * tap
let dip_in = 0 * tap
let dip_ref = 0 * tap
let dip_diff = 0 * tap
let track = 0 * tap
let x = 0
let failed = 0

* bisection state; a round that ends on an edge of its window widens past that edge.
* At 27 C each window is centred where a 2.5 mV unit step would put the threshold, and
* at -40 and 125 C on the 27 C threshold.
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

* phases: 0 at 27 C, 1 at -40 C, 2 at 125 C
let phase = 0
let skip = 1
let cycle = 0
let period = 5e-9
let t_read = 3.2e-9
let temps = vector(3)
let temps[0] = 27
let temps[1] = -40
let temps[2] = 125
let late = 0.5e-9
let n_read = 0
let t_last = 0
let points = 0
let started = 0

while phase lt 3

  * a new temperature starts a new transient; reset drops every alter, so the codes
  * are set again after it
  if cycle = 0
    if started gt 0
      let points = points + n_read + 1
      reset
    end
    let started = 1
    let temp_now = temps[phase]
    option temp = $&temp_now
    foreach n $taps
      let x = pos * b0
      alter ve{$n}_in0 dc = $&x
      let x = pos * b1
      alter ve{$n}_in1 dc = $&x
      let x = pos * b2
      alter ve{$n}_in2 dc = $&x
      let x = neg * b0
      alter ve{$n}_ref0 dc = $&x
      let x = neg * b1
      alter ve{$n}_ref1 dc = $&x
      let x = neg * b2
      alter ve{$n}_ref2 dc = $&x
    end
  end

  let vt = (lo + hi) / 2
  let i = 0
  foreach n $taps
    let x = vt[i]
    alter vv{$n} dc = $&x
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
    echo step: the transient did not stop within 0.5 ns past its read time, no figure is printed
    let failed = 1
    break
  end
  let reached = floor(time[n_read] * 1e9)
  echo progress: step run at $&temp_now C at $&reached ns >> progress.log
  let i = 0
  foreach n $taps
    let x = v(q{$n})[n_read]
    let above[i] = x gt vh / 2
    let i = i + 1
  end
  let t_last = cycle * period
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
        echo step: a bisection left its widest window, no figure is printed
        let failed = 1
        break
      end
      if vecmin(done) gt 0
        let threshold = (lo + hi) / 2
        if phase = 2
          let hot = threshold - tap
        end
        if phase = 1
          let cold = threshold - tap
        end
        if phase = 0
          let warm = threshold - tap

          * gate kicks in the last trial while the comparators' clock is high, against the
          * gate voltages where it rises
          let window = (time ge t_last) * (time le t_last + t_read) * (v(clk_cmp) gt vh / 2)
          if mean(window) * length(time) lt 20
            echo step: the last trial at 27 C holds too few points, no figure is printed
            let failed = 1
            break
          end
          let on = vecmin(time + (1 - window))
          let start = floor(length(time) * (1 - mean(time ge on)) + 0.5)
          let i = 0
          foreach n $taps
            let g = v(xc{$n}.xpair.g_in)
            let dip_in[i] = vecmax(window * (g[start] - g))
            let g = v(xc{$n}.xpair.g_ref)
            let dip_ref[i] = vecmax(window * (g[start] - g))
            let g = v(xc{$n}.xpair.g_in) - v(xc{$n}.xpair.g_ref)
            let dip_diff[i] = vecmax(window * abs(g - g[start]))
            let g = v(xc{$n}.xpair.g_{$side})
            let a0 = b0 * vecmax(window * abs(v(xc{$n}.xpair.gs_{$side}0) - g))
            let a1 = b1 * vecmax(window * abs(v(xc{$n}.xpair.gs_{$side}1) - g))
            let a2 = b2 * vecmax(window * abs(v(xc{$n}.xpair.gs_{$side}2) - g))
            let x = a0 + (a1 gt a0) * (a1 - a0)
            let track[i] = x + (a2 gt x) * (a2 - x)
            let i = i + 1
          end
        end
        let lo = threshold - 0.008
        let hi = threshold + 0.008
        let lo0 = lo
        let hi0 = hi
        let done = 0 * tap
        let rounds = 0 * tap
        let phase = phase + 1
        let cycle = 0
        let skip = 1
      end
    end
  end

end
let points = points + n_read + 1
echo step: $&points time points in 1 attempt

if failed = 0
  let i = 0
  foreach n $taps
    let x = 1000 * warm[i]
    echo threshold_t{$n}_27_mv = $&x
    let x = 1000 * cold[i]
    echo threshold_t{$n}_m40_mv = $&x
    let x = 1000 * hot[i]
    echo threshold_t{$n}_125_mv = $&x
    let x = 1000 * dip_in[i]
    echo dip_in_t{$n}_mv = $&x
    let x = 1000 * dip_ref[i]
    echo dip_ref_t{$n}_mv = $&x
    let x = 1000 * dip_diff[i]
    echo dip_diff_t{$n}_mv = $&x
    if cmag gt 0
      let x = 1000 * track[i]
      echo track_t{$n}_mv = $&x
    end
    let i = i + 1
  end
end
.endc
.end
