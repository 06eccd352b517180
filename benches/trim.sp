akacat trim: offset, start-up search at 27 C, residual, and the held code at -40 and 125 C

.param lsb={(vrefp-vrefn)/16}
.param r_seg_l=21.3u

* trim temperature, last phase, the code of the first phase, and the coded residual in
* place of the search, which the model bench sets for its own runs
.csparam trim_temp=27
.csparam last_phase=4
.csparam first_code=0
.csparam coded_residual=0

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

* the lowest, middle and highest taps. Each tap sees r n (16 - n) / 2 of rsil for the fifteen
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
.ic v(q1)=0 v(q8)=0 v(q15)=0

* trapezoidal integration at a tighter tolerance, because gear at 1e-3 stopped 6 to 12
* of 30 samples with 'timestep too small' as the latches fired, and trapezoidal at 1e-3
* still stopped 11 of 30 at ff_1v32_m40
.options reltol=5e-4 method=trap
.control
set num_threads=1
set taps = ( 1 8 15 )
save v(q1) v(q8) v(q15)
let vh = @vsup[dc]
let tap = vector(3)
let i = 0
foreach n $taps
  let tap[i] = @vt{$n}[dc]
  let i = i + 1
end

let temps = vector(5)
let temps[0] = trim_temp
let temps[3] = -40
let temps[4] = 125

* bisection window half-widths and steps of each phase
let widths = vector(5)
let widths[0] = 0.016
let widths[2] = 0.004
let widths[3] = 0.008
let widths[4] = 0.008
let counts = vector(5)
let counts[0] = 6
let counts[2] = 5
let counts[3] = 6
let counts[4] = 6

* every cycle is one evaluation. The run stops at the first time point past 3.2 ns
* after each clock edge, once the decision sits in the sr latch and the comparator is
* in reset, reads the decisions, sets the next cycle's inputs and resumes. The cycle
* after any change of code, cal or temperature is discarded, as the logic does.
* Without noise the logic's eight decisions of a step are equal, so one is counted.
let code = 0 * tap + first_code
let above = 0 * tap
let first = 0 * tap
let sgn = 0 * tap
let mag = 0 * tap
let bit = 0
let before = 0 * tap
let after = 0 * tap
let cold = 0 * tap
let hot = 0 * tap
let final = 0 * tap
let x = 0
let failed = 0
let points = 0
let unit = 0.0025

* phases: 0 offset at code 0, 1 search in calibration, 2 residual, 3 at -40 C, 4 at 125 C
let phase = 0
let lo = tap - widths[0]
let hi = tap + widths[0]
let lo0 = lo
let hi0 = hi
let vt = tap
let done = 0 * tap
let rounds = 0 * tap
let trial = 0
let max_rounds = 4
let sub = 0
let skip = 1
let cycle = 0
let period = 5e-9
let t_read = 3.2e-9
let late = 0.5e-9
let n_read = 0

while phase le last_phase

  * a new temperature starts a new transient; reset ends the paused one, whose time
  * would make the first stop lie in the past, and drops every alter, so the inputs
  * below are set again after it
  if cycle = 0
    if phase gt 0
      let points = points + n_read + 1
      reset
    end
    let temp_now = temps[phase]
    option temp = $&temp_now
  end

  * inputs of this cycle
  let cmag = abs(code)
  let b2 = floor(cmag / 4)
  let b1 = floor(cmag / 2) - 2 * b2
  let b0 = cmag - 2 * floor(cmag / 2)
  let pos = vh * (code gt 0)
  let neg = vh * (code lt 0)
  let vt = (lo + hi) / 2
  if phase = 1
    let vt = tap + 0
  end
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
    echo trim: the transient did not stop within 0.5 ns past its read time, no figure is printed
    let failed = 1
    break
  end
  let i = 0
  foreach n $taps
    let x = v(q{$n})[n_read]
    let above[i] = x gt vh / 2
    let i = i + 1
  end
  let cycle = cycle + 1

  if skip gt 0
    let skip = skip - 1
  else
    if phase = 1
      * search: a 1 in calibration means the threshold is below the tap, so the code goes negative
      if sub = 0
        let first = above + 0
        let sgn = 1 - 2 * above
        let bit = 4
        let code = sgn * (mag + bit)
        let skip = 1
      end
      if sub gt 0
        let mag = mag + bit * (above eq first)
        let bit = bit / 2
        let code = sgn * (mag + bit)
        let skip = 1
      end
      let sub = sub + 1
      if bit lt 1
        let code = sgn * mag
        let final = code + 0
        alter vcal dc = 0
        let phase = 2
        let lo = tap - widths[2]
        let hi = tap + widths[2]
        let lo0 = lo
        let hi0 = hi
        let done = 0 * tap
        let rounds = 0 * tap
        * the residual is read after the logic's wait: cal_done rises two windows
        * (18 cycles) after cal falls, once the taps have settled from the last
        * code's and the cal switches' charge
        let skip = 18
      end
    else
      let live = 1 - done
      let hi = live * (above * vt + (1 - above) * hi) + done * hi
      let lo = live * (above * lo + (1 - above) * vt) + done * lo
      let trial = trial + 1
      if trial ge counts[phase]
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
          echo trim: a bisection left its widest window, no figure is printed
          let failed = 1
          let phase = 5
        end
        if vecmin(done) gt 0
          let result = (lo + hi) / 2 - tap
          let skip = 1
          if phase = 4
            let hot = result + 0
            let phase = 5
          end
          if phase = 3
            let cold = result + 0
            let phase = 4
            let cycle = 0
          end
          if phase = 2
            let after = result + 0
            let phase = 3
            let cycle = 0
          end
          if phase = 0
            let before = result + 0
            let phase = 1
            let sub = 0
            let code = 0 * tap
            let skip = 2
            alter vcal dc = $&vh
            * the model's runs read the threshold at the code that a unit step asks for,
            * in conversion, in place of the search and the logic's wait, in the held
            * codes' wider window, because the steps run below the unit
            if coded_residual gt 0
              let widths[2] = widths[3]
              let counts[2] = counts[3]
              let mag = floor(abs(before) / unit + 0.5)
              let mag = mag + (mag lt 1) - (mag - 7) * (mag gt 7)
              let code = mag * (1 - 2 * (before lt 0))
              let final = code + 0
              let phase = 2
              let skip = 1
              alter vcal dc = 0
            end
          end
          if phase lt 5
            let lo = tap - widths[phase]
            let hi = tap + widths[phase]
          end
          let lo0 = lo
          let hi0 = hi
          let done = 0 * tap
          let rounds = 0 * tap
        end
      end
    end
  end

end
let points = points + n_read + 1
echo trim: $&points time points in 1 attempt

* per-tap figures; the post script reports the worst of each under the row's name
if failed = 0
  let before = 1000 * before
  let after = 1000 * after
  let cold = 1000 * cold
  let hot = 1000 * hot
  let i = 0
  foreach n $taps
    if last_phase ge 1
      let x = final[i]
      echo trim_code_t{$n} = $&x
    end
    let x = before[i]
    echo offset_before_t{$n}_mv = $&x
    if last_phase ge 2
      let x = after[i]
      echo offset_after_t{$n}_mv = $&x
    end
    if last_phase ge 3
      let x = cold[i]
      echo offset_cold_t{$n}_mv = $&x
    end
    if last_phase ge 4
      let x = hot[i]
      echo offset_hot_t{$n}_mv = $&x
    end
    let i = i + 1
  end
end
.endc
.end
