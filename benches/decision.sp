akacat decision: time from clock to output at 5 mV beyond the threshold, lowest and highest taps

.param lsb={(vrefp-vrefn)/16}
.param r_seg_l=21.3u

* overdrive of the timed cycles, and a smaller second one that only the model bench sets
.csparam overdrive=0.005
.csparam overdrive_small=0

vsup avdd 0 {vdd}

* clock through a kit buffer and the clock driver, loaded as in the core
vclk clk_src 0 pulse(0 {vdd} 0.2n 100p 100p 2.4n 5n)
* a breakpoint at every read time
vmark mark 0 pulse(0 1 3.2n 10p 10p 1n 5n)
rmark mark 0 1k
xbuf clk_buf clk_src avdd 0 sg13g2_buf_4
xdrv clk_buf clk_cmp avdd 0 clock_driver
cw_clk clk_cmp 0 0.3p
vcal cal 0 dc 0
ven en_off 0 dc 0

* taps with the ladder's kick resistance and decoupling, vin with its share of the line
vt1 ts1 0 {vrefn+1*lsb}
xrt1 ts1 tap1 0 rsil w=1u l={7.5*r_seg_l} m=1 b=0
xct1 tap1 0 cap_cmim w=70u l=70u m=1
vv1 vs1 0 dc {vrefn+1*lsb}
rv1 vs1 vin1 1.5k
cv1 vin1 0 3f
xc1 vin1 tap1 clk_cmp cal en_off en_off en_off en_off en_off en_off q1 avdd 0 comparator
xl1 ql1 q1 avdd 0 sg13g2_inv_1

vt15 ts15 0 {vrefn+15*lsb}
xrt15 ts15 tap15 0 rsil w=1u l={7.5*r_seg_l} m=1 b=0
xct15 tap15 0 cap_cmim w=70u l=70u m=1
vv15 vs15 0 dc {vrefn+15*lsb}
rv15 vs15 vin15 1.5k
cv15 vin15 0 3f
xc15 vin15 tap15 clk_cmp cal en_off en_off en_off en_off en_off en_off q15 avdd 0 comparator
xl15 ql15 q15 avdd 0 sg13g2_inv_1

.ic v(q1)=0 v(q15)=0
.options reltol=1e-3 method=gear
.control
set num_threads=1
set taps = ( 1 15 )
save v(clk_cmp) v(q1) v(q15)
let vh = @vsup[dc]
let tap = vector(2)
let tap[0] = @vt1[dc]
let tap[1] = @vt15[dc]

* one transient that stops 3.2 ns after each clock edge, once the decision sits in
* the sr latch, reads it and sets vin for the next cycle. Each trial is two cycles,
* the first 40 mV on the far side so that the previous decision is the opposite one.
let above = 0 * tap
let x = 0
let lo = tap - 0.016
let hi = tap + 0.016
let lo0 = lo
let hi0 = hi
let vt = tap
let done = 0 * tap
let rounds = 0 * tap
let trial = 0
let steps = 7
let max_rounds = 4
let failed = 0
let th_rise = 0 * tap
let th_fall = 0 * tap
let start_rise = 0
let start_fall = 0
let start_rise_small = 0
let start_fall_small = 0
let points = 0
let late = 0.5e-9
let last = 4 + 2 * (overdrive_small gt 0)

* phases: 0 threshold after a low decision, 1 after a high one, 2 and 3 the timed
* cycles, 4 and 5 the same at the smaller overdrive
let side = -1
let phase = 0
let half = 0
let cycle = 0
let period = 5e-9
let t_read = 3.2e-9
let vin = tap - 0.04
while phase lt last
  let i = 0
  foreach n $taps
    let x = vin[i]
    alter vv{$n} dc = $&x
    let i = i + 1
  end
  * 'time >' cannot be stepped over, where 'time =' needs a point exactly at the stop
  let t_stop = cycle * period + t_read
  delete all
  stop when time > $&t_stop
  if cycle = 0
    tran 10p 1u
  else
    resume
  end
  let n_read = length(time) - 1
  let points = n_read + 1
  if time[n_read] lt t_stop or time[n_read] gt t_stop + late
    echo decision: the transient did not stop within 0.5 ns past its read time, no figure is printed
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

  if half = 1
    if phase lt 2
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
          echo decision: a threshold search left its widest window, no figure is printed
          let failed = 1
          let phase = last
        end
        if vecmin(done) gt 0
          if phase = 1
            let th_fall = (lo + hi) / 2
            let phase = 2
          end
          if phase = 0
            let th_rise = (lo + hi) / 2
            let side = 1
            let phase = 1
          end
          let lo = tap - 0.016
          let hi = tap + 0.016
          let lo0 = lo
          let hi0 = hi
          let done = 0 * tap
          let rounds = 0 * tap
        end
      end
    else
      let phase = phase + 1
    end
  end
  let half = 1 - half

  * vin of the next cycle
  let vt = (lo + hi) / 2
  if phase lt 2
    let vin = half * vt + (1 - half) * (vt + 0.04 * side)
  end
  if phase = 2
    let vin = half * (th_rise + overdrive) + (1 - half) * (th_rise - 0.04)
    let start_rise = cycle * period
  end
  if phase = 3
    let vin = half * (th_fall - overdrive) + (1 - half) * (th_fall + 0.04)
    let start_fall = cycle * period
  end
  if phase = 4
    let vin = half * (th_rise + overdrive_small) + (1 - half) * (th_rise - 0.04)
    let start_rise_small = cycle * period
  end
  if phase = 5
    let vin = half * (th_fall - overdrive_small) + (1 - half) * (th_fall + 0.04)
    let start_fall_small = cycle * period
  end
end
echo decision: $&points time points in 1 attempt

* each time from a measurement of this pass alone: a failed meas keeps the value that
* its name held before, so every name starts negative and a negative time prints nothing
if failed = 0
  let half_vdd = vh / 2
  let rise_1 = -1
  let rise_15 = -1
  let fall_1 = -1
  let fall_15 = -1
  meas tran rise_1 trig v(clk_cmp) val=$&half_vdd td=$&start_rise rise=1 targ v(q1) val=$&half_vdd td=$&start_rise rise=1
  meas tran rise_15 trig v(clk_cmp) val=$&half_vdd td=$&start_rise rise=1 targ v(q15) val=$&half_vdd td=$&start_rise rise=1
  meas tran fall_1 trig v(clk_cmp) val=$&half_vdd td=$&start_fall rise=1 targ v(q1) val=$&half_vdd td=$&start_fall fall=1
  meas tran fall_15 trig v(clk_cmp) val=$&half_vdd td=$&start_fall rise=1 targ v(q15) val=$&half_vdd td=$&start_fall fall=1
  let times = vector(8)
  let times[0] = rise_1
  let times[1] = fall_1
  let times[2] = rise_15
  let times[3] = fall_15
  let times[4] = 1
  let times[5] = 1
  let times[6] = 1
  let times[7] = 1
  if overdrive_small gt 0
    let rise_small_1 = -1
    let rise_small_15 = -1
    let fall_small_1 = -1
    let fall_small_15 = -1
    meas tran rise_small_1 trig v(clk_cmp) val=$&half_vdd td=$&start_rise_small rise=1 targ v(q1) val=$&half_vdd td=$&start_rise_small rise=1
    meas tran rise_small_15 trig v(clk_cmp) val=$&half_vdd td=$&start_rise_small rise=1 targ v(q15) val=$&half_vdd td=$&start_rise_small rise=1
    meas tran fall_small_1 trig v(clk_cmp) val=$&half_vdd td=$&start_fall_small rise=1 targ v(q1) val=$&half_vdd td=$&start_fall_small fall=1
    meas tran fall_small_15 trig v(clk_cmp) val=$&half_vdd td=$&start_fall_small rise=1 targ v(q15) val=$&half_vdd td=$&start_fall_small fall=1
    let times[4] = rise_small_1
    let times[5] = fall_small_1
    let times[6] = rise_small_15
    let times[7] = fall_small_15
  end
  if vecmin(times) le 0
    echo decision: a time measurement failed, no figure is printed
  else
    let times = times * 1e9
    let x = times[0]
    echo time_low_ns = $&x
    echo time_ns = $&x
    let x = times[1]
    echo time_low_ns = $&x
    echo time_ns = $&x
    let x = times[2]
    echo time_high_ns = $&x
    echo time_ns = $&x
    let x = times[3]
    echo time_high_ns = $&x
    echo time_ns = $&x
    if overdrive_small gt 0
      let x = times[4]
      echo time_low_small_ns = $&x
      let x = times[5]
      echo time_low_small_ns = $&x
      let x = times[6]
      echo time_high_small_ns = $&x
      let x = times[7]
      echo time_high_small_ns = $&x
    end
  end
end
.endc
.end
