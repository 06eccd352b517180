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

Every figure below comes from the CI run of c4089cf on 2026-12-26 (.ci/run on a fresh clone with an empty HOME), read from its spec table, in which every one of the 21 rows passed. The comparator is simulated from its extraction with merged fingers and the other cells from their schematics, which is why signoff labels the rows "on the schematic". The model rows are the real-number model's, with its parameters from block runs on the same views. doc/results.rst, the datasheet's table, is generated from the same run by doc/results.py and gives every row with the run and sample that set it; doc/plots.py draws the datasheet's ramp, spectrum and offset plots from the same run.

| Row | Limit | Result | Worst at | Status |
| --- | --- | --- | --- | --- |
| trim_cycles, typical (2 samples) and every corner | at most 64 cycles | 56 | every run | met |
| missing_codes, typical (2 samples) and every corner | 0 codes | 0 | every run | met |
| code_error, typical (2 samples) and every corner | at most 1 LSB | 0.182 LSB (0.146 at typical with mismatch) | ff_1v32_m40 | met |
| model_agreement | at most 6 mV | 2.38 mV (1.43 to 2.38) | ff_1v32_m40 | met |
| power | at most 2.5 mW | 2.461 mW | tt_1v20_27 | met |
| decision_time_low | at most 1.8 ns | 1.463 ns (0.490 at best) | ss_1v08_125 | met |
| decision_time_high | at most 1.8 ns | 1.465 ns | ss_1v08_125 | met |
| ladder_current | at most 250 uA | 231 uA | ff_1v32_m40 | met |
| offset_trimmed (30 samples, three corners) | within 4 mV | -2.56 to 3.19 mV | ff_1v32_m40 sample 9 | met |
| offset_held_cold | within 8 mV | -2.94 to 2.81 mV | ff_1v32_m40 sample 12 | met |
| offset_held_hot | within 8 mV | -3.56 to 5.44 mV | ff_1v32_m40 sample 9 | met |
| offset_untrimmed (printed) | none | -8.63 to 2.38 mV | | printed |
| core_kick (the project's own row) | within 2 mV | -1.90 to 0.13 mV | ff_1v32_m40 | met |
| model_sndr (4 corners, 4 samples each, from the model) | at least 23 dB | 24.87 to 25.40 dB | ss_1v08_m40 sample 3 | met |
| model_sndr_stretch | at least 24.5 dB | 24.87 dB | ss_1v08_m40 sample 3 | met (stretch) |
| model_dnl (stretch, from the model) | at most 0.25 LSB | 0.180 LSB | ss_1v08_125 sample 3 | met (stretch) |
| logic_bench, logic_reset | 0, 0 | 0 failures, 0 unknown bits | | met |
| flow_routing, flow_setup, flow_hold | 0, 0 ns, 0 ns | 0 violations, 0.375 ns (slow), 0.176 ns (fast) | | met |

The sine bench of the same run also prints a transistor-level SNDR of 25.18 dB at tt_1v20_27 for a 96.9 MHz full-scale sine (64 samples), and the model's codes for the same record, 25.28 dB with 25 of 64 codes one code apart, which have no row. The drawn comparator is 10199 um2 with 867 fF of extracted wiring, zero DRC errors and an LVS match (signoff/comparator.toml in the same run), and the rule script finds the farthest N+ point 6.85 um from a substrate tie and no wide-metal spacing below its rule.

The offset budget (make budget) meets every sizing target except the difference of the two main gates' dips, which stands in signoff/pending with its three attempts.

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

Wall times of single runs in the CI run of c4089cf (2026-12-26, .ci/run on a fresh clone with an empty HOME, 8 cores), ngspice on one thread a run, every core busy, read from the times of each run's files:

| Run | Time |
| --- | --- |
| one converter run, transistor part (trim and 128-sample ramp, merged extraction) | 736 to 894 s |
| the converter's block runs for the model at one corner (no mismatch; shared with the model's runs) | 381 to 424 s |
| the sine run, transistor part | 591 s |
| one trim run (seven comparators, one transient a temperature, mismatch, merged extraction) | 126 s on average over 90 runs (median 110 s); 1534 s for ss_1v08_125 sample 7, whose transient missed a read time twice and was run a second and a third time (design notes, Transients stopped as the latches fire) |
| one model run (fifteen-comparator trim deck with mismatch, the other block runs read from the kept runs, the model) | 159 to 207 s, of which the trim deck takes 152 to 203 s |
| one decision run / ladder run | 30 to 38 s / 82 to 96 s |
| the core kick row (reads the kick deck that the converter's block runs left) | under 2 s |
| the OpenROAD flow of the logic (two threads) | 110 s |
| the whole CI run | 3565 s of wall time (59.4 minutes), 370 CPU minutes |

Of the whole CI run, the build and tests took under a minute, the spec check of signoff/akacat.toml 2859 s, its faults check 563 s and signoff/comparator.toml about 1.5 minutes. The CI run stays under the hour by about half a minute and misses the aim of 30 minutes. Most of the faults check is the ladder fault's rerun of the model on its share of 2 cores, whose four samples of a corner wait for one kick deck, so the four corners' kick decks run one after another. The converter decks keep ngspice's default trtol of 7 (`set xtrtol=7`; with an XSPICE device ngspice lowers it to 1), every deck solves with KLU, and every block run of the model is kept under a hash of what it reads, so that samples, the converter, the core kick row and a planted fault share what they can (design notes, A CI run over its hour).
