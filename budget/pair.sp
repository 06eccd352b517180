akacat budget: main input device I_D/g_m by tap and temperature, and input pair noise at taps 1 and 15

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include cat_pair.spice

.param vdd=1.2 vrefp=1.05 vrefn=0.65
.param lsb={(vrefp-vrefn)/16}

vsup vdd 0 {vdd}
vin vin 0 dc {vrefn+lsb} ac 1
vtap tap 0 dc {vrefn+lsb}
vcal cal 0 dc 0
xpair vin tap cal 0 0 0 0 0 0 d_in d_ref s vdd 0 cat_pair wu=0.3u

* start of evaluation: drains still at the precharge level and the latch tail on
vd_in vdd d_in dc 0
vd_ref vdd d_ref dc 0
xtail s vdd 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1

* differential drain current as a voltage, 1 V per A, for the noise output
hin out mid vd_in 1
href mid 0 vd_ref -1

.options reltol=1e-4 method=gear
.control
set num_threads=1
let vn = 0.65
let lsb = 0.025
compose temps values -40 27 125

let j = 0
foreach tname m40 27 125
  let t = temps[j]
  option temp = $&t
  foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let v = const.vn + $n * const.lsb
    alter vin dc = $&v
    alter vtap dc = $&v
    op
    let x = 1000 * @n.xpair.xm_in.nsg13_lv_nmos[ids] / @n.xpair.xm_in.nsg13_lv_nmos[gm]
    let i = 1e6 * @n.xpair.xm_in.nsg13_lv_nmos[ids]
    echo idgm_t{$n}_{$tname}_mv = $&x
    echo id_t{$n}_{$tname}_ua = $&i
    set op_plot = $curplot
    setplot const
    destroy $op_plot
  end
  let j = j + 1
end

* input-referred noise density at 27 C, written out for the study to integrate
option temp = 27
foreach n 1 15
  let v = const.vn + $n * const.lsb
  alter vin dc = $&v
  alter vtap dc = $&v
  noise v(out) vin dec 20 1e4 1e11
  setplot previous
  wrdata noise_t{$n}.txt inoise_spectrum
  echo noise_plot_t{$n} = $curplot
  setplot const
end
.endc
.end
