* tt_1v20_27
.temp 27
.param vdd=1.2
.param vrefp=1.05
.param vrefn=0.65
