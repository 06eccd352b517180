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

* one pair a tap group with the group's unit slice, each at the start of evaluation with
* the drains still at the precharge level and the latch tail on. The differential drain
* current appears as a voltage, 1 V per A, for the noise output.
xpair1 vin tap cal 0 0 0 0 0 0 d_in1 d_ref1 s1 vdd 0 cat_pair wu=0.45u
vd_in1 vdd d_in1 dc 0
vd_ref1 vdd d_ref1 dc 0
xtail1 s1 vdd 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
hin1 out1 mid1 vd_in1 1
href1 mid1 0 vd_ref1 -1

xpair2 vin tap cal 0 0 0 0 0 0 d_in2 d_ref2 s2 vdd 0 cat_pair wu=0.35u
vd_in2 vdd d_in2 dc 0
vd_ref2 vdd d_ref2 dc 0
xtail2 s2 vdd 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
hin2 out2 mid2 vd_in2 1
href2 mid2 0 vd_ref2 -1

xpair3 vin tap cal 0 0 0 0 0 0 d_in3 d_ref3 s3 vdd 0 cat_pair wu=0.28u
vd_in3 vdd d_in3 dc 0
vd_ref3 vdd d_ref3 dc 0
xtail3 s3 vdd 0 0 sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
hin3 out3 mid3 vd_in3 1
href3 mid3 0 vd_ref3 -1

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
    set group = 3
    if $n le 10
      set group = 2
    end
    if $n le 5
      set group = 1
    end
    op
    let x = 1000 * @n.xpair{$group}.xm_in.nsg13_lv_nmos[ids] / @n.xpair{$group}.xm_in.nsg13_lv_nmos[gm]
    let i = 1e6 * @n.xpair{$group}.xm_in.nsg13_lv_nmos[ids]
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
  set group = 1
  if $n gt 5
    set group = 3
  end
  let v = const.vn + $n * const.lsb
  alter vin dc = $&v
  alter vtap dc = $&v
  noise v(out{$group}) vin dec 20 1e4 1e11
  setplot previous
  wrdata noise_t{$n}.txt inoise_spectrum
  echo noise_plot_t{$n} = $curplot
  setplot const
end
.endc
.end
