akacat budget: ladder tap voltages against vrefn + k LSB over fixed-seed mismatch samples, at 27, -40 and 125 C

.include setup.sp
.include ladder.spice

.param vrefp=1.05 vrefn=0.65

* references through 10 ohm, as in the ladder bench
vrefp_source vrefp_source 0 {vrefp}
rrefp vrefp_source vrefp 10
vrefn_source vrefn_source 0 {vrefn}
rrefn vrefn_source vrefn 10
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder

.control
set num_threads=1
set temps = ( 27 -40 125 )
set labels = ( 27 m40 125 )
echo samples = $&samples

* mc_source parses the netlist again, so every instance draws its mismatch anew from
* the seed set before it. Loop vectors live in the const plot, which each op leaves.
setplot const
let sample = 1
while sample le samples
  setseed $&sample
  mc_source
  set number = "$&const.sample"
  foreach j 1 2 3
    set temp = $temps[$j]
    set label = $labels[$j]
    option temp=$temp
    op
    let lsb = (@vrefp_source[dc] - @vrefn_source[dc]) / 16
    foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let x = 1000 * (v(t{$n}) - @vrefn_source[dc] - $n * lsb)
      echo deviation_s{$number}_t{$n}_{$label}_mv = $&x
    end
  end
  setplot const
  let sample = sample + 1
end
.endc
.end
