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

Every figure below comes from the CI run of f36fefe on 2026-12-25 (.ci/run on a fresh clone with an empty HOME), read from its spec table, in which every one of the 21 rows passed. The comparator is simulated from its extraction with merged fingers and the other cells from their schematics, which is why signoff labels the rows "on the schematic". The model rows are the real-number model's, with its parameters from block runs on the same views. The faults check and the comparator configuration had not ended when these figures were taken, so the verdicts of both configurations are given in the closing note of the landing.

| Row | Limit | Result | Worst at | Status |
| --- | --- | --- | --- | --- |
| trim_cycles, typical (2 samples) and every corner | at most 64 cycles | 56 | every run | met |
| missing_codes, typical (2 samples) and every corner | 0 codes | 0 | every run | met |
| code_error, typical (2 samples) and every corner | at most 1 LSB | 0.154 LSB (0.058 at every corner) | tt_1v20_27 sample 2 | met |
| model_agreement | at most 6 mV | 2.18 mV (0.73 to 2.18) | ff_1v32_m40 | met |
| power | at most 2.5 mW | 2.453 mW | tt_1v20_27 | met |
| decision_time_low | at most 1.8 ns | 1.450 ns (0.487 at best) | ss_1v08_125 | met |
| decision_time_high | at most 1.8 ns | 1.452 ns | ss_1v08_125 | met |
| ladder_current | at most 250 uA | 231 uA | ff_1v32_m40 | met |
| offset_trimmed (30 samples, three corners) | within 4 mV | -2.44 to 2.81 mV | ff_1v32_m40 sample 6 | met |
| offset_held_cold | within 8 mV | -2.69 to 3.06 mV | ff_1v32_m40 sample 6 | met |
| offset_held_hot | within 8 mV | -4.94 to 4.69 mV | ff_1v32_m40 sample 11 | met |
| offset_untrimmed (printed) | none | -8.88 to 3.63 mV | | printed |
| core_kick (the project's own row) | within 2 mV | -1.90 to 0.13 mV | ff_1v32_m40 | met |
| model_sndr (4 corners, 4 samples each, from the model) | at least 23 dB | 24.70 to 25.39 dB | ss_1v08_m40 sample 1 | met |
| model_sndr_stretch | at least 24.5 dB | 24.70 dB | ss_1v08_m40 sample 1 | met (stretch) |
| model_dnl (stretch, from the model) | at most 0.25 LSB | 0.160 LSB | tt_1v20_27 sample 1 | met (stretch) |
| logic_bench, logic_reset | 0, 0 | 0 failures, 0 unknown bits | | met |
| flow_routing, flow_setup, flow_hold | 0, 0 ns, 0 ns | 0 violations, 0.375 ns (slow), 0.176 ns (fast) | | met |

One sample of the 30 at ss_1v08_125 stepped over a read time with both integration methods and was measured on its third attempt, with a 30 ps step limit (design notes, Transients stopped as the latches fire). The sine bench of the CI run also prints a transistor-level SNDR of 25.66 dB at tt_1v20_27 for a 96.9 MHz full-scale sine (64 samples), and the model's codes for the same record, 25.08 dB with 26 of 64 codes one code apart, which have no row. The drawn comparator with the 8 um mux was 8987 um2, with zero DRC errors and an LVS match, and the rule script finds the farthest N+ point 6.85 um from a substrate tie and no wide-metal spacing below its rule.

The offset budget (make budget) meets every sizing target except the gate-tracking ones, which stand in signoff/pending.

## Use

    make typ      the whole converter in ngspice at typical: trim, then a near-Nyquist sine, with power and SNDR
    make test     builds the netlists, the layout, its extraction and the co-simulation library, and runs every test

`make flow` takes akacat_logic through the kit's stock OpenROAD flow (flow/run.py) at the slow and fast corners with a 5 % derate and prints its route violations and its worst setup and hold slack; its work lands in build/flow. `python3 tb/run.py logic` and `python3 tb/run.py reset` run the logic's own testbench and its reset test in Icarus Verilog.

`make cal CORNER=ss_1v08_125` runs the start-up trim on transistors with the logic co-simulated, and prints each comparator's code and the distance of its transition from its tap. `make budget` prints the offset budget and the slice study (see the budget's own README). `make netlist`, `make cosim`, `make layout` and `make extraction` build the netlists from the schematics, the d_cosim library, the GDS of the drawn cells and the merged extraction. `make layout-rules` prints the rule script's figures for every drawn cell.

## Sign-off

The project is judged by `signoff`, a sign-off command that must be installed on the machine (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason. There are two configurations:

| Configuration | Kind | Contents |
| --- | --- | --- |
| signoff/akacat.toml | models | every row of the specification, every bench at every corner, the logic testbench, the reset test and the OpenROAD flow, the clock driver and logic faults |
| signoff/comparator.toml | analog | DRC, LVS and extraction of the drawn comparator and clock driver, their decision time at every corner, the layout fault |

CI (.ci/run) builds everything from source, runs `make test` and `make layout-rules`, then `signoff run` on every configuration in signoff/, fails if any of them fails, and prints signoff/pending.

Other tools needed: ngspice 45, xschem, Magic, Verilator (through ngspice's vlnggen), Icarus Verilog, Yosys, OpenROAD and KLayout with the OpenROAD flow scripts under $FLOW_HOME, GNU make, and Python 3 with numpy, pytest and matplotlib. The klayout Python module must be in $PYTHON_EXE. The IHP SG13G2 kit must be under $PDK_ROOT.

## Run time

CPU time on this machine (8 cores), ngspice on one thread a run:

| Run | CPU time |
| --- | --- |
| one converter run (trim and 128-sample ramp, merged extraction, no mismatch) | 1451 s at ss_1v08_125 to 1635 s at ss_1v08_m40 |
| one converter run at tt_1v20_27, schematic | 1202 s |
| one converter run at tt_1v20_27, Magic's extraction with every finger a device | not finished after 90 minutes |
| one trim run (seven comparators, one transient a temperature, mismatch, merged extraction) | 77 s on average over 90 runs |
| one model run (block runs and the model, one mismatch sample, before the runs without mismatch were shared) | 360 to 480 s on a loaded machine, of which the fifteen-comparator trim deck took about 190 s |
| four model runs of one corner with the shared runs (signoff sim, ss_1v08_m40, before the seed was left out of the shared hash) | 30.7 CPU minutes |
| the OpenROAD flow of the logic (two threads) | 130 to 151 s |
| the logic testbench and the reset test | under 1 s each |
| the whole CI run of the previous version (.ci/run on a fresh clone, empty HOME, 2026-12-25) | 308 minutes, 41.6 minutes of wall time |

The per-run times of the merged extraction are the wall times of the runs in a whole `signoff run signoff/akacat.toml -j 7`, which ran one thread a run. The schematic and the unmerged converter times come from `signoff sim` runs of the bench alone, side by side. The whole CI run misses the aim of 30 minutes of wall time. The seven converter runs, which start together and take about 26 minutes, and the 90 trim runs take most of it. This version adds the model's 16 runs, their 16 reruns under the ladder fault, the converter's block runs for the model and 17 evaluations to every trim sample, so its CI run takes longer; its time is given in the closing note of the landing.
