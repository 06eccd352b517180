akacat budget: ladder tap error from the kit's resistor mismatch, 400 ladders at -40, 27 and 125 C

.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ
.include ladder.spice

vp vrefp 0 1.05
vn vrefn 0 0.65
xa vrefp vrefn a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 0 ladder
xb vrefp vrefn b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 0 ladder
xc vrefp vrefn c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 0 ladder
xd vrefp vrefn d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 0 ladder

.control
set num_threads=1
let ideal = 0.65 + 0.025 * vector(15) + 0.025
compose temps values -40 27 125
let e = vector(15)

* the first parse draws from the clock, so every set is drawn again from a fixed seed
let seed = 1
while seed le 100
  setseed $&seed
  mc_source
  let j = 0
  foreach tname m40 27 125
    let t = temps[j]
    option temp = $&t
    op
    foreach side a b c d
      let k = 0
      foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let const.e[k] = 1e6 * (v({$side}{$n}) - const.ideal[k])
        let k = k + 1
      end
      let x = const.e
      echo ladder_error_{$tname}_uv = $&x
    end
    set op_plot = $curplot
    setplot const
    destroy $op_plot
    let j = j + 1
  end
  let seed = seed + 1
end
.endc
.end
