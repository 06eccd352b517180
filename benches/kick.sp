akacat kick: thresholds of comparators 1, 8 and 15 in the full core, every code at 0

.include $ROOT/spice/akacat_core.spice

* supply node avdd, since ngspice 45 replaces a node named like a .param on a long instance line
vcore avdd 0 {vdd}
vrefp_source vrefp_source 0 {vrefp}
rrefp vrefp_source vrefp 10
vrefn_source vrefn_source 0 {vrefn}
rrefn vrefn_source vrefn 10
vcal cal 0 dc 0

vclk clk_source 0 pulse(0 {vdd} 0.2n 100p 100p 2.4n 5n)
* a breakpoint at every read time
vmark mark 0 pulse(0 1 3.2n 10p 10p 1n 5n)
rmark mark 0 1k
xclk clk clk_source avdd 0 sg13g2_buf_4

* vin from the 100 ohm line
vv vs 0 dc {vrefn+(vrefp-vrefn)/16}
rv vs vin 100

xcore vin vrefp vrefn clk clk_cmp cal
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 avdd 0 akacat_core

* a standard-cell input on each output
xl1 ql1 q1 avdd 0 sg13g2_inv_1
xl2 ql2 q2 avdd 0 sg13g2_inv_1
xl3 ql3 q3 avdd 0 sg13g2_inv_1
xl4 ql4 q4 avdd 0 sg13g2_inv_1
xl5 ql5 q5 avdd 0 sg13g2_inv_1
xl6 ql6 q6 avdd 0 sg13g2_inv_1
xl7 ql7 q7 avdd 0 sg13g2_inv_1
xl8 ql8 q8 avdd 0 sg13g2_inv_1
xl9 ql9 q9 avdd 0 sg13g2_inv_1
xl10 ql10 q10 avdd 0 sg13g2_inv_1
xl11 ql11 q11 avdd 0 sg13g2_inv_1
xl12 ql12 q12 avdd 0 sg13g2_inv_1
xl13 ql13 q13 avdd 0 sg13g2_inv_1
xl14 ql14 q14 avdd 0 sg13g2_inv_1
xl15 ql15 q15 avdd 0 sg13g2_inv_1
xl_clk_cmp ql_clk_cmp clk_cmp avdd 0 sg13g2_inv_1

.ic v(q1)=0 v(q8)=0 v(q15)=0
.options reltol=1e-3 method=gear
.control
set num_threads=1
set comparators = ( 1 8 15 )
save v(q1) v(q8) v(q15) v(xcore.t1) v(xcore.t8) v(xcore.t15)
let vh = @vcore[dc]
let lsb = (@vrefp_source[dc] - @vrefn_source[dc]) / 16

* one transient that stops 3.2 ns after each clock edge, reads the decision and sets
* vin for the next cycle; the comparators are searched one after another, each by a
* bisection that widens past any edge of its window that it ends on
let period = 5e-9
let t_read = 3.2e-9
let cycle = 0
let steps = 6
let half_width = 0.004
let late = 0.5e-9
let points = 0
let max_rounds = 4
let failed = 0
let shift = vector(3)
let index = 0
let nominal = @vrefn_source[dc] + lsb
let lo = nominal - half_width
let hi = nominal + half_width
let lo0 = lo
let hi0 = hi
let rounds = 0
let trial = 0
let skip = 1
let x = 0
let vt = nominal

while index lt 3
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
    echo kick: the transient did not stop within 0.5 ns past its read time, no figure is printed
    let failed = 1
    break
  end
  let decisions = vector(3)
  let decisions[0] = v(q1)[n_read]
  let decisions[1] = v(q8)[n_read]
  let decisions[2] = v(q15)[n_read]
  let above = decisions[index] gt vh / 2
  * each window is centred on its tap's operating point, so a ladder that misses its
  * nominal taps still leaves every threshold inside the widening search
  if cycle = 0
    let taps = vector(3)
    let taps[0] = v(xcore.t1)[0]
    let taps[1] = v(xcore.t8)[0]
    let taps[2] = v(xcore.t15)[0]
    let lo = taps[0] - half_width
    let hi = taps[0] + half_width
    let lo0 = lo
    let hi0 = hi
  end
  let cycle = cycle + 1

  if skip gt 0
    let skip = skip - 1
  else
    if above
      let hi = vt
    else
      let lo = vt
    end
    let trial = trial + 1
    if trial ge steps
      let trial = 0
      let width = hi0 - lo0
      if lo = lo0
        let lo0 = lo0 - width
        let hi0 = lo + width / 16
        let lo = lo0
        let hi = hi0
        let rounds = rounds + 1
      else
        if hi = hi0
          let hi0 = hi0 + width
          let lo0 = hi - width / 16
          let lo = lo0
          let hi = hi0
          let rounds = rounds + 1
        else
          let shift[index] = 1000 * ((lo + hi) / 2 - taps[index])
          let index = index + 1
          let rounds = 0
          if index lt 3
            let nominal = taps[index]
            let lo = nominal - half_width
            let hi = nominal + half_width
            let lo0 = lo
            let hi0 = hi
            let skip = 1
          end
        end
      end
      if rounds gt max_rounds
        echo kick: a bisection left its widest window, no figure is printed
        let failed = 1
        let index = 3
      end
    end
  end

  let vt = (lo + hi) / 2
  alter vv dc = $&vt
end

echo kick: $&points time points in 1 attempt

* the tap's own operating point is the reference, so the ladder's end drop is left out
if failed = 0
  let i = 0
  foreach n $comparators
    let x = shift[i]
    echo shift_c{$n}_mv = $&x
    echo shift_mv = $&x
    let i = i + 1
  end
end
.endc
.end
