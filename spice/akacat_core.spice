* akacat_core: ladder, fifteen comparators and the clock driver, with estimated wire loads
* typed out by spice/akacat_core.py

.subckt akacat_core vin vrefp vrefn clk clk_cmp cal en_in0 en_in1 en_in2 en_in3 en_in4 en_in5 en_in6
+ en_in7 en_in8 en_in9 en_in10 en_in11 en_in12 en_in13 en_in14 en_in15 en_in16 en_in17 en_in18
+ en_in19 en_in20 en_in21 en_in22 en_in23 en_in24 en_in25 en_in26 en_in27 en_in28 en_in29 en_in30
+ en_in31 en_in32 en_in33 en_in34 en_in35 en_in36 en_in37 en_in38 en_in39 en_in40 en_in41 en_in42
+ en_in43 en_in44 en_ref0 en_ref1 en_ref2 en_ref3 en_ref4 en_ref5 en_ref6 en_ref7 en_ref8 en_ref9
+ en_ref10 en_ref11 en_ref12 en_ref13 en_ref14 en_ref15 en_ref16 en_ref17 en_ref18 en_ref19 en_ref20
+ en_ref21 en_ref22 en_ref23 en_ref24 en_ref25 en_ref26 en_ref27 en_ref28 en_ref29 en_ref30 en_ref31
+ en_ref32 en_ref33 en_ref34 en_ref35 en_ref36 en_ref37 en_ref38 en_ref39 en_ref40 en_ref41 en_ref42
+ en_ref43 en_ref44 thermo0 thermo1 thermo2 thermo3 thermo4 thermo5 thermo6 thermo7 thermo8 thermo9
+ thermo10 thermo11 thermo12 thermo13 thermo14 vdd vss
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss ladder
xclock clk clk_cmp_root vdd vss clock_driver

xcmp1 vin_1 tap_1 clk_1 cal en_in0 en_in1 en_in2 en_ref0 en_ref1 en_ref2 thermo0 vdd vss comparator
xcmp2 vin_2 tap_2 clk_2 cal en_in3 en_in4 en_in5 en_ref3 en_ref4 en_ref5 thermo1 vdd vss comparator
xcmp3 vin_3 tap_3 clk_3 cal en_in6 en_in7 en_in8 en_ref6 en_ref7 en_ref8 thermo2 vdd vss comparator
xcmp4 vin_4 tap_4 clk_4 cal en_in9 en_in10 en_in11 en_ref9 en_ref10 en_ref11 thermo3 vdd vss comparator
xcmp5 vin_5 tap_5 clk_5 cal en_in12 en_in13 en_in14 en_ref12 en_ref13 en_ref14 thermo4 vdd vss comparator
xcmp6 vin_6 tap_6 clk_6 cal en_in15 en_in16 en_in17 en_ref15 en_ref16 en_ref17 thermo5 vdd vss comparator
xcmp7 vin_7 tap_7 clk_7 cal en_in18 en_in19 en_in20 en_ref18 en_ref19 en_ref20 thermo6 vdd vss comparator
xcmp8 vin_8 tap_8 clk_8 cal en_in21 en_in22 en_in23 en_ref21 en_ref22 en_ref23 thermo7 vdd vss comparator
xcmp9 vin_9 tap_9 clk_9 cal en_in24 en_in25 en_in26 en_ref24 en_ref25 en_ref26 thermo8 vdd vss comparator
xcmp10 vin_10 tap_10 clk_10 cal en_in27 en_in28 en_in29 en_ref27 en_ref28 en_ref29 thermo9 vdd vss comparator
xcmp11 vin_11 tap_11 clk_11 cal en_in30 en_in31 en_in32 en_ref30 en_ref31 en_ref32 thermo10 vdd vss comparator
xcmp12 vin_12 tap_12 clk_12 cal en_in33 en_in34 en_in35 en_ref33 en_ref34 en_ref35 thermo11 vdd vss comparator
xcmp13 vin_13 tap_13 clk_13 cal en_in36 en_in37 en_in38 en_ref36 en_ref37 en_ref38 thermo12 vdd vss comparator
xcmp14 vin_14 tap_14 clk_14 cal en_in39 en_in40 en_in41 en_ref39 en_ref40 en_ref41 thermo13 vdd vss comparator
xcmp15 vin_15 tap_15 clk_15 cal en_in42 en_in43 en_in44 en_ref42 en_ref43 en_ref44 thermo14 vdd vss comparator

* vin line, 30 um a comparator at 0.1 ohm and 0.1 fF per um, fed at its middle
rw_vin8 vin vin_8 3
rw_vin7 vin_8 vin_7 3
rw_vin6 vin_7 vin_6 3
rw_vin5 vin_6 vin_5 3
rw_vin4 vin_5 vin_4 3
rw_vin3 vin_4 vin_3 3
rw_vin2 vin_3 vin_2 3
rw_vin1 vin_2 vin_1 3
rw_vin9 vin_8 vin_9 3
rw_vin10 vin_9 vin_10 3
rw_vin11 vin_10 vin_11 3
rw_vin12 vin_11 vin_12 3
rw_vin13 vin_12 vin_13 3
rw_vin14 vin_13 vin_14 3
rw_vin15 vin_14 vin_15 3
cw_vin1 vin_1 vss 3f
cw_vin2 vin_2 vss 3f
cw_vin3 vin_3 vss 3f
cw_vin4 vin_4 vss 3f
cw_vin5 vin_5 vss 3f
cw_vin6 vin_6 vss 3f
cw_vin7 vin_7 vss 3f
cw_vin8 vin_8 vss 3f
cw_vin9 vin_9 vss 3f
cw_vin10 vin_10 vss 3f
cw_vin11 vin_11 vss 3f
cw_vin12 vin_12 vss 3f
cw_vin13 vin_13 vss 3f
cw_vin14 vin_14 vss 3f
cw_vin15 vin_15 vss 3f

* clock line to the comparators and out to the logic, 0.3 pF in all
rw_clk8 clk_cmp_root clk_8 2
rw_clk7 clk_8 clk_7 2
rw_clk6 clk_7 clk_6 2
rw_clk5 clk_6 clk_5 2
rw_clk4 clk_5 clk_4 2
rw_clk3 clk_4 clk_3 2
rw_clk2 clk_3 clk_2 2
rw_clk1 clk_2 clk_1 2
rw_clk9 clk_8 clk_9 2
rw_clk10 clk_9 clk_10 2
rw_clk11 clk_10 clk_11 2
rw_clk12 clk_11 clk_12 2
rw_clk13 clk_12 clk_13 2
rw_clk14 clk_13 clk_14 2
rw_clk15 clk_14 clk_15 2
cw_clk1 clk_1 vss 15f
cw_clk2 clk_2 vss 15f
cw_clk3 clk_3 vss 15f
cw_clk4 clk_4 vss 15f
cw_clk5 clk_5 vss 15f
cw_clk6 clk_6 vss 15f
cw_clk7 clk_7 vss 15f
cw_clk8 clk_8 vss 15f
cw_clk9 clk_9 vss 15f
cw_clk10 clk_10 vss 15f
cw_clk11 clk_11 vss 15f
cw_clk12 clk_12 vss 15f
cw_clk13 clk_13 vss 15f
cw_clk14 clk_14 vss 15f
cw_clk15 clk_15 vss 15f
rw_clk_out clk_cmp_root clk_cmp 20
cw_clk_out clk_cmp vss 75f

* taps to the comparators
rw_tap1 t1 tap_1 5
rw_tap2 t2 tap_2 5
rw_tap3 t3 tap_3 5
rw_tap4 t4 tap_4 5
rw_tap5 t5 tap_5 5
rw_tap6 t6 tap_6 5
rw_tap7 t7 tap_7 5
rw_tap8 t8 tap_8 5
rw_tap9 t9 tap_9 5
rw_tap10 t10 tap_10 5
rw_tap11 t11 tap_11 5
rw_tap12 t12 tap_12 5
rw_tap13 t13 tap_13 5
rw_tap14 t14 tap_14 5
rw_tap15 t15 tap_15 5
cw_tap1 tap_1 vss 5f
cw_tap2 tap_2 vss 5f
cw_tap3 tap_3 vss 5f
cw_tap4 tap_4 vss 5f
cw_tap5 tap_5 vss 5f
cw_tap6 tap_6 vss 5f
cw_tap7 tap_7 vss 5f
cw_tap8 tap_8 vss 5f
cw_tap9 tap_9 vss 5f
cw_tap10 tap_10 vss 5f
cw_tap11 tap_11 vss 5f
cw_tap12 tap_12 vss 5f
cw_tap13 tap_13 vss 5f
cw_tap14 tap_14 vss 5f
cw_tap15 tap_15 vss 5f

* thermometer wires to the logic
cw_thermo0 thermo0 vss 10f
cw_thermo1 thermo1 vss 10f
cw_thermo2 thermo2 vss 10f
cw_thermo3 thermo3 vss 10f
cw_thermo4 thermo4 vss 10f
cw_thermo5 thermo5 vss 10f
cw_thermo6 thermo6 vss 10f
cw_thermo7 thermo7 vss 10f
cw_thermo8 thermo8 vss 10f
cw_thermo9 thermo9 vss 10f
cw_thermo10 thermo10 vss 10f
cw_thermo11 thermo11 vss 10f
cw_thermo12 thermo12 vss 10f
cw_thermo13 thermo13 vss 10f
cw_thermo14 thermo14 vss 10f
.ends
