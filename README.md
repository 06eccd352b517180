# Akacat

Akacat is a 4-bit, 200 MS/s flash ADC IP on IHP SG13G2, the baseband digitizer of an impulse-radio UWB receiver. It runs from one 1.2 V supply (1.08 to 1.32 V) over -40 to 125 C, with ladder references of 0.65 V and 1.05 V from outside, so 1 LSB is 25 mV. Each of its fifteen comparators has a configurable analog transistor (CAT) as its input pair: a main device and three binary-weighted width slices a side. A start-up search in logic picks each comparator's signed 4-bit trim code so that the slices cancel its offset.

```
vrefp --+
        | ladder, 16 x rsil, cap_cmim on every tap     t15 ... t1
vrefn --+----------------------------------------------+
                                                       | tap k
vin ---+---> cat_pair k ---> strongarm k ---> sr_latch k ---> thermo[k-1]
       |     cal, en_in, en_ref                                     |
       +---> ... fifteen comparators                                v
clk ---> clock_driver ---> clk_cmp (comparators, logic)    akacat_logic: thermometer register on falling
                                                           clk_cmp, bubble correction, encoder -> dout[3:0];
                                                           trim search -> cal, en_in[44:0], en_ref[44:0], cal_done
```

The analog blocks are xschem leaves in xschem/ (ladder, cat_pair, strongarm, sr_latch, clock_driver). Each comparator is a static preamplifier (cat_pair) in front of a StrongARM latch with a clocked tail and an SR latch. The comparator and the core that instantiate the leaves are SPICE in spice/. The encoder and the trim search are SystemVerilog in rtl/, and the benches co-simulate them with the transistors through ngspice's d_cosim and Verilator.

model/akacat_model.sv is a real-number model of the converter for Icarus Verilog. It instantiates akacat_logic itself and takes every comparator's offset, step, kick, decision time and sampling instant, and the ladder's taps, from short block runs at the corner and mismatch sample under test (benches/model.py). tb/ holds the logic's own testbench and its reset test, and flow/ takes the logic through the kit's stock OpenROAD flow. doc/datasheet.rst is the datasheet.

The comparator and the clock driver are drawn by one Magic Tcl script, layout/comparator.tcl, which reads every device and size from the comparator's netlist. The main devices and slices of both sides stand in one common-centroid column with dummies at its ends. Every bench simulates the comparator from its extraction, with Magic's parallel fingers merged back into the schematic's devices by layout/merge.py. The ladder, the clock driver and the kit cells of the benches are simulated from their schematics. layout/rules.py measures two rules of the kit (LU.b and the wide-metal spacing) on every drawn cell. doc/comparator_layout.png is drawn from the layout by layout/plot.py (make layout-plot).

## Results

Every figure below comes from the CI run of a93cf22 on 2026-12-26 (.ci/run on a fresh clone with an empty HOME), read from its spec table, in which every one of the 22 rows passed and both configurations ended SIGNOFF PASS. The comparator is simulated from its extraction with merged fingers and the other cells from their schematics, which is why signoff labels the rows "on the schematic". The model rows are the real-number model's, with its parameters from block runs on the same views. doc/results.rst, the datasheet's table, is generated from the same run by doc/results.py and gives every row with the run and sample that set it, and doc/plots.py draws the datasheet's ramp, spectrum and offset plots from the same run.

| Row | Limit | Result | Worst at | Status |
| --- | --- | --- | --- | --- |
| trim_cycles, typical (2 samples) and every corner | at most 64 cycles | 56 | every run | met |
| missing_codes, typical (2 samples) and every corner | 0 codes | 0 | every run | met |
| code_error, typical (2 samples) and every corner | at most 1 LSB | 0.182 LSB (0.146 at typical with mismatch) | ff_1v32_m40 | met |
| model_agreement | at most 6 mV | 4.125 mV (1.525 to 4.125) | ff_1v32_m40 | met |
| power | at most 2.5 mW | 2.461 mW | tt_1v20_27 | met |
| decision_time_low | at most 1.8 ns | 1.463 ns (0.490 at best) | ss_1v08_125 | met |
| decision_time_high | at most 1.8 ns | 1.465 ns | ss_1v08_125 | met |
| ladder_current | at most 250 uA | 231 uA | ff_1v32_m40 | met |
| offset_trimmed (30 samples, three corners, taps 1, 8 and 15) | within 4 mV | -2.88 to 3.13 mV | ff_1v32_m40 sample 9 | met |
| offset_held_cold | within 8 mV | -2.63 to 2.88 mV | ss_1v08_125 sample 10 | met |
| offset_held_hot | within 8 mV | -3.13 to 5.38 mV | ff_1v32_m40 sample 9 | met |
| offset_untrimmed (printed) | none | -8.75 to 3.25 mV | | printed |
| core_kick (the project's own row) | within 2 mV | -1.81 to 0.56 mV | tt_1v20_27 and ff_1v32_m40 | met |
| model_sndr (4 corners, 4 samples each, from the model) | at least 23 dB | 24.97 to 25.38 dB | ss_1v08_m40 sample 1 | met |
| model_sndr_stretch | at least 24.5 dB | 24.97 dB | ss_1v08_m40 sample 1 | met (stretch) |
| model_dnl (stretch, from the model) | at most 0.25 LSB | 0.134 LSB | ss_1v08_125 sample 4 | met (stretch) |
| model_sndr_nominal (the project's own row, without mismatch) | at least 23 dB | 25.35 dB | tt_1v20_27 | met |
| logic_bench, logic_reset | 0, 0 | 0 failures, 0 unknown bits | | met |
| flow_routing, flow_setup, flow_hold | 0, 0 ns, 0 ns | 0 violations, 0.375 ns (slow), 0.176 ns (fast) | | met |

The faults check of the same run caught all three planted faults (strongarm_tail_length, logic_majority_four and ladder_dropped_decimal), and signoff/comparator.toml caught its layout fault. The sine bench also prints a transistor-level SNDR of 25.18 dB at tt_1v20_27 for a 96.9 MHz full-scale sine (64 samples), and the model's codes for the same record, 25.51 dB with 26 of 64 codes one code apart, which have no row. The drawn comparator is 10199 um2 with 867 fF of extracted wiring, zero DRC errors and an LVS match (86 devices), and the rule script finds the farthest N+ point 6.85 um from a substrate tie and no wide-metal spacing below its rule.

model_agreement rose from 2.38 mV in the CI run of c4089cf to 4.125 mV, because the model's trim now decides on the offset in conversion at code 0, which holds the drawn comparator's systematic offset of about -1.8 mV, so without mismatch the model ends one code from the transistors' code 0 (design notes, Model codes one step from the transistors').

The seven-tap trim bench (make trim-seven, 2026-12-26, the same extraction, taps 1, 3, 5, 8, 11, 13 and 15, 30 samples at each trim corner, 218 CPU minutes) ran all 90 samples on their first attempt, with 5595 to 6434 time points a run:

| Corner | Offset before the trim | offset_trimmed (within 4 mV) | offset_held_cold (within 8 mV) | offset_held_hot (within 8 mV) |
| --- | --- | --- | --- | --- |
| tt_1v20_27 | -8.25 to 4.75 mV | -2.38 to 2.88 mV | -2.13 to 2.63 mV | -3.63 to 4.63 mV |
| ss_1v08_125 | -8.25 to 4.75 mV | -2.13 to 2.63 mV | -1.88 to 2.88 mV | -2.38 to 4.13 mV |
| ff_1v32_m40 | -8.75 to 4.75 mV | -2.63 to 3.13 mV | -2.88 to 2.38 mV | -3.63 to 5.38 mV |

Without mismatch the same bench gives -1.75 mV before the trim at every tap at tt_1v20_27 and ss_1v08_125 and -2.25 mV at ff_1v32_m40, the drawn comparator's own offset in conversion.

The error budget (make -j8 budget, 2026-12-26, with the seven-tap runs above) finds each comparator's threshold error in the core within 5.56 mV at 27 C against a quarter LSB (6.25 mV) and within 7.78 mV from -40 to 125 C against half an LSB (12.5 mV), both at ff_1v32_m40 tap 5 sample 9, the residual, ladder, kick and metastability parts added with their signs. The offset budget meets every sizing target except the difference of the two main gates' dips, which stands in signoff/pending with its three attempts (budget/README.md).

## Use

    make typ      the whole converter in ngspice at typical: trim, then a near-Nyquist sine, with power and SNDR
    make test     builds the netlists, the layout, its extraction and the co-simulation library, and runs every test

`make flow` takes akacat_logic through the kit's stock OpenROAD flow (flow/run.py) at the slow and fast corners with a 5 % derate and prints its route violations and its worst setup and hold slack; its work lands in build/flow. `python3 tb/run.py logic` and `python3 tb/run.py reset` run the logic's own testbench and its reset test in Icarus Verilog.

`make cal CORNER=ss_1v08_125` runs the start-up trim on transistors with the logic co-simulated, and prints each comparator's code and the distance of its transition from its tap. `make budget` prints the error budget's four shares, the offset budget and the slice study (see the budget's own README). `make typ`, `make cal` and `make budget` print a line once a minute while they run, with the time elapsed and the phase and simulated time that the run has reached. On the machine of the run-time table below, shared with other runs on 2026-12-26, `make typ` took 18 minutes and the converter bench behind `make cal` 24 minutes at tt_1v20_27 (signoff sim, sine and converter), and `make -j8 budget` 13 minutes and 96 CPU minutes.

`make trim-seven` runs the trim bench at seven taps (1, 3, 5, 8, 11, 13 and 15) over the 30 mismatch samples at each of the three trim corners, outside CI, and leaves the runs in build/runs/trim_seven_CORNER, from which the offset budget takes its spread. The spec check's trim bench holds taps 1, 8 and 15, since the trim rows are read at the lowest and highest taps. `make netlist`, `make cosim`, `make layout` and `make extraction` build the netlists from the schematics, the d_cosim library, the GDS of the drawn cells and the merged extraction. `make layout-rules` prints the rule script's figures for every drawn cell.

## Sign-off

The project is judged by `signoff`, a sign-off command that must be installed on the machine (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason. There are two configurations:

| Configuration | Kind | Contents |
| --- | --- | --- |
| signoff/akacat.toml | models | every row of the specification, every bench at every corner, the logic testbench, the reset test and the OpenROAD flow, the StrongARM, logic and ladder faults |
| signoff/comparator.toml | analog | DRC, LVS and extraction of the drawn comparator and clock driver, their decision time at every corner, the layout fault |

CI (.ci/run) builds everything from source, runs `make test` and `make layout-rules`, times one decision run at tt_1v20_27 alone as the machine's speed, then runs `signoff run` on every configuration in signoff/ and prints the CPU time of each. It fails if any configuration fails, and prints signoff/pending.

Every bench simulates every figure that it prints in its own run folder and reads nothing that another bench, another sample or an earlier run wrote. The planted faults are aimed at their rows' limits: a StrongARM tail drawn 1 um long slows the comparator past decision_time_high at ss_1v08_125, a ladder segment ten times too long takes the model's SNDR without mismatch (the project's own row model_sndr_nominal) far below 23 dB, and a logic slip fails the logic testbench.

Other tools needed: ngspice 45, xschem, Magic, Verilator (through ngspice's vlnggen), Icarus Verilog, Yosys, OpenROAD and KLayout with the OpenROAD flow scripts under $FLOW_HOME, GNU make, and Python 3 with numpy, pytest and matplotlib. The klayout Python module must be in $PYTHON_EXE. The IHP SG13G2 kit must be under $PDK_ROOT.

## Run time

The machine of the CI run of a93cf22 (2026-12-26, .ci/run on a fresh clone with an empty HOME, 8 cores) ran one decision run at tt_1v20_27 alone in 59.8 s, which .ci/run measures and prints before the sign-off. The CPU budget of the whole CI run is 580 such runs, 578 CPU minutes on that machine, and the run used 376 CPU minutes (372 of user time and 3.4 of system time), 65 % of the budget. The aim of half the budget is not reached. The same command took 55.6 s on the same machine when idle earlier that day, and 62 s on the review's machine, whose CI run of d9c4a34 had taken 925 CPU minutes and 153 minutes of wall time. The CI run of c451c1d on the same machine later that day, whose benches and decks are those of a93cf22, gave the same figures in every row and took 3189 s of wall time and 342 CPU minutes, with its speed run at 50.6 s, so 70 % of that run's budget of 489 CPU minutes.

| Part | Runs | Minutes | Each run |
| --- | --- | --- | --- |
| converter (trim and 128-sample ramp, then the model's block runs at its corner) | 6 | 140 | 979 to 1158 s of transistors, 304 to 355 s of model |
| sine (64 samples, then the model's block runs) | 1 | 18 | 780 s of transistors, 325 s of model |
| trim (taps 1, 8 and 15, three temperatures) | 90 | 85 | 44 to 71 s |
| model (fifteen-comparator trim deck with its coded residual, kick, decision, sampling, the model) | 17 | 94 | 304 to 365 s |
| kick / ladder / decision | 4 each | 8 / 8 / 4 | 111 to 133 s / 113 to 138 s / 53 to 60 s |
| OpenROAD flow of the logic (two threads), logic testbench, reset test | 1 each | about 5 | 140 s of wall time |
| faults check (one model run, four decision runs, the logic testbench) | | about 8 | 334 s of wall time |
| signoff/comparator.toml | | 11 | 174 s of wall time |
| build, tests, rule script, speed run | | about 5 | |
| the whole CI run | | 376 | 3532 s of wall time (58.9 minutes) |

Each part's minutes are the spans of its runs' files, one thread a run with every core busy, and the converter's and sine's split is the CPU time that the bench prints. The spans hold a little time off the CPU, so they add up to about 386 minutes against the 376 CPU minutes that .ci/run measured. Of the wall time, the spec check of signoff/akacat.toml took 2861 s, its faults check 334 s and signoff/comparator.toml 174 s. The six converter runs and the sine start first and set the spec check's length. Every bench simulates every figure that it prints, and the cost was cut in the benches alone (design notes, A CI run that a slower machine could not land).
