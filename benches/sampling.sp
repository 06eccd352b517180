akacat sampling: effective sampling instant at the lowest, middle and highest taps, rising and falling

.param lsb={(vrefp-vrefn)/16}
.param r_seg_l=21.3u

* each comparator's threshold less its tap at code 0, and the frequency of the near-Nyquist
* full-scale sine whose slope at its crossings the ramps take; the model bench sets both
.param offset_1=0 offset_8=0 offset_15=0
.param fin=99.8046875e6
.param slope={2*3.14159265358979*fin*(vrefp-vrefn)/2}

vsup avdd 0 {vdd}

vclk clk_src 0 pulse(0 {vdd} 0.2n 100p 100p 2.4n 5n)
xdrv clk_src clk_cmp avdd 0 clock_driver
cw_clk clk_cmp 0 0.3p
vcal cal 0 dc 0
ven en_off 0 dc 0

* the trim bench's networks at taps 1, 8 and 15, one comparator for a rising input (r)
* and one for a falling input (f). vin ramps through the threshold at the time that
* v(c..) holds, and is clamped 40 mV to either side of it.
vtr1 tsr1 0 {vrefn+1*lsb}
xrtr1 tsr1 tapr1 0 rsil w=1u l={15/2*r_seg_l} m=1 b=0
xctr1 tapr1 0 cap_cmim w=70u l=70u m=1
vcr1 cr1 0 dc 1
bvr1 vsr1 0 v = {vrefn+1*lsb+offset_1} + max(-0.04, min(0.04, {slope} * (time - v(cr1))))
rvr1 vsr1 vinr1 1.5k
cvr1 vinr1 0 3f
xcr1 vinr1 tapr1 clk_cmp cal en_off en_off en_off en_off en_off en_off qr1 avdd 0 comparator
xlr1 qlr1 qr1 avdd 0 sg13g2_inv_1

vtf1 tsf1 0 {vrefn+1*lsb}
xrtf1 tsf1 tapf1 0 rsil w=1u l={15/2*r_seg_l} m=1 b=0
xctf1 tapf1 0 cap_cmim w=70u l=70u m=1
vcf1 cf1 0 dc 1
bvf1 vsf1 0 v = {vrefn+1*lsb+offset_1} - max(-0.04, min(0.04, {slope} * (time - v(cf1))))
rvf1 vsf1 vinf1 1.5k
cvf1 vinf1 0 3f
xcf1 vinf1 tapf1 clk_cmp cal en_off en_off en_off en_off en_off en_off qf1 avdd 0 comparator
xlf1 qlf1 qf1 avdd 0 sg13g2_inv_1

vtr8 tsr8 0 {vrefn+8*lsb}
xrtr8 tsr8 tapr8 0 rsil w=1u l={64/2*r_seg_l} m=1 b=0
xctr8 tapr8 0 cap_cmim w=70u l=70u m=1
vcr8 cr8 0 dc 1
bvr8 vsr8 0 v = {vrefn+8*lsb+offset_8} + max(-0.04, min(0.04, {slope} * (time - v(cr8))))
rvr8 vsr8 vinr8 1.5k
cvr8 vinr8 0 3f
xcr8 vinr8 tapr8 clk_cmp cal en_off en_off en_off en_off en_off en_off qr8 avdd 0 comparator
xlr8 qlr8 qr8 avdd 0 sg13g2_inv_1

vtf8 tsf8 0 {vrefn+8*lsb}
xrtf8 tsf8 tapf8 0 rsil w=1u l={64/2*r_seg_l} m=1 b=0
xctf8 tapf8 0 cap_cmim w=70u l=70u m=1
vcf8 cf8 0 dc 1
bvf8 vsf8 0 v = {vrefn+8*lsb+offset_8} - max(-0.04, min(0.04, {slope} * (time - v(cf8))))
rvf8 vsf8 vinf8 1.5k
cvf8 vinf8 0 3f
xcf8 vinf8 tapf8 clk_cmp cal en_off en_off en_off en_off en_off en_off qf8 avdd 0 comparator
xlf8 qlf8 qf8 avdd 0 sg13g2_inv_1

vtr15 tsr15 0 {vrefn+15*lsb}
xrtr15 tsr15 tapr15 0 rsil w=1u l={15/2*r_seg_l} m=1 b=0
xctr15 tapr15 0 cap_cmim w=70u l=70u m=1
vcr15 cr15 0 dc 1
bvr15 vsr15 0 v = {vrefn+15*lsb+offset_15} + max(-0.04, min(0.04, {slope} * (time - v(cr15))))
rvr15 vsr15 vinr15 1.5k
cvr15 vinr15 0 3f
xcr15 vinr15 tapr15 clk_cmp cal en_off en_off en_off en_off en_off en_off qr15 avdd 0 comparator
xlr15 qlr15 qr15 avdd 0 sg13g2_inv_1

vtf15 tsf15 0 {vrefn+15*lsb}
xrtf15 tsf15 tapf15 0 rsil w=1u l={15/2*r_seg_l} m=1 b=0
xctf15 tapf15 0 cap_cmim w=70u l=70u m=1
vcf15 cf15 0 dc 1
bvf15 vsf15 0 v = {vrefn+15*lsb+offset_15} - max(-0.04, min(0.04, {slope} * (time - v(cf15))))
rvf15 vsf15 vinf15 1.5k
cvf15 vinf15 0 3f
xcf15 vinf15 tapf15 clk_cmp cal en_off en_off en_off en_off en_off en_off qf15 avdd 0 comparator
xlf15 qlf15 qf15 avdd 0 sg13g2_inv_1

.ic v(qr1)=0 v(qf1)=0 v(qr8)=0 v(qf8)=0 v(qr15)=0 v(qf15)=0
* 1 Tohm from every node to ground: with the tenfold slice switches the operating point at
* ss_1v08_m40 went to NaN in gmin and source stepping, and the shunt's 1 pA at 1 V is far
* below every current of the comparator
.options reltol=5e-4 method=trap rshunt=1e12
.control
set num_threads=1
set slots = ( r1 f1 r8 f8 r15 f15 )
save v(clk_cmp) v(qr1) v(qf1) v(qr8) v(qf8) v(qr15) v(qf15)
let vh = @vsup[dc]
let rising = vector(6)
let rising = 1 - rising + 2 * floor(rising / 2)

* every trial is two cycles: vin held 40 mV on the far side, so that the previous
* decision is the opposite one, then the ramp, whose crossing is bisected against the
* middle of the source clock's edge. The run stops 3.2 ns after each clock edge, once
* the decision sits in the sr latch, reads it and sets the next cycle's crossing.
let period = 5e-9
let t_read = 3.2e-9
let t_edge = 0.25e-9
let lo = 0 * rising - 0.6e-9
let hi = 0 * rising + 0.2e-9
let lo0 = lo
let hi0 = hi
let done = 0 * rising
let rounds = 0 * rising
let steps = 8
let late = 0.5e-9
let points = 0
let max_rounds = 4
let trial = 0
let failed = 0
let cycle = 0
let half = 0
let x = 0

while vecmin(done) eq 0
  let crossing = (lo + hi) / 2
  let i = 0
  foreach s $slots
    let x = 1
    if half = 1
      let x = cycle * period + t_edge + crossing[i]
    end
    alter vc{$s} dc = $&x
    let i = i + 1
  end

  * 'time >' cannot be stepped over, where 'time =' needs a point exactly at the stop
  let t_stop = cycle * period + t_read
  delete all
  stop when time > $&t_stop
  if cycle = 0
    tran 100p 1u
  else
    resume
  end
  let n_read = length(time) - 1
  let points = n_read + 1
  if time[n_read] lt t_stop or time[n_read] gt t_stop + late
    echo sampling: the transient did not stop within 0.5 ns past its read time, no figure is printed
    let failed = 1
    break
  end
  let cycle = cycle + 1

  if half = 1
    let above = 0 * rising
    let i = 0
    foreach s $slots
      let x = v(q{$s})[n_read]
      let above[i] = x gt vh / 2
      let i = i + 1
    end

    * a rising input read high, or a falling one read low, crossed before the sampling instant
    let early = above eq rising
    let live = 1 - done
    let lo = live * (early * crossing + (1 - early) * lo) + done * lo
    let hi = live * (early * hi + (1 - early) * crossing) + done * hi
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
        echo sampling: a bisection left its widest window, no figure is printed
        let failed = 1
        break
      end
    end
  end
  let half = 1 - half
end

echo sampling: $&points time points in 1 attempt

* the clock driver's delay and high time from the first cycle, each from a measurement
* of this pass alone: a failed meas keeps its name's old value, so both start negative
if failed = 0
  let half_vdd = vh / 2
  let clk_rise = -1
  let clk_fall = -1
  meas tran clk_rise when v(clk_cmp)=$&half_vdd rise=1
  meas tran clk_fall when v(clk_cmp)=$&half_vdd fall=1
  if clk_rise le t_edge or clk_fall le clk_rise
    echo sampling: a clock measurement failed, no figure is printed
  else
    let x = (clk_rise - t_edge) * 1e9
    echo clock_delay_ns = $&x
    let x = (clk_fall - clk_rise) * 1e9
    echo window_ns = $&x
    let instant = ((lo + hi) / 2 - clk_rise + t_edge) * 1e9
    let i = 0
    foreach s $slots
      let x = instant[i]
      echo sample_{$s}_ns = $&x
      let i = i + 1
    end
  end
end
.endc
.end
