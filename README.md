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

The analog blocks are xschem leaves in xschem/ (ladder, cat_pair, strongarm, sr_latch, clock_driver). The comparator and the core that instantiate them are SPICE in spice/, with the estimated wire loads. The encoder and the trim search are SystemVerilog in rtl/, and the benches co-simulate them with the transistors through ngspice's d_cosim and Verilator.

## Results

Every figure below comes from the CI run of 2026-12-25 (.ci/run on a fresh clone, `signoff run signoff/akacat.toml`), on the schematic with estimated wire loads. Rows that name the extracted comparator are judged on the schematic until the comparator is drawn. The verdict was SIGNOFF OPEN: every row that is missed or not built yet stands in signoff/pending.

| Row | Limit | Result | Worst at | Status |
| --- | --- | --- | --- | --- |
| trim_cycles_typical (2 mismatch samples) | at most 64 cycles | 39 | tt_1v20_27 | met |
| missing_codes_typical (2 mismatch samples) | 0 codes | 0 | tt_1v20_27 | met |
| code_error_typical (2 mismatch samples) | at most 1 LSB | 0.32 LSB | tt_1v20_27 sample 1 | met |
| trim_cycles, every corner | at most 64 cycles | 39 | every corner | met |
| missing_codes, every corner | 0 codes | 0 | every corner | met |
| code_error, every corner | at most 1 LSB | 0.45 LSB (0.20 to 0.45) | ff_1v32_m40 | met |
| power | at most 2.5 mW | 0.60 mW | tt_1v20_27 | met |
| decision_time_low | at most 1.8 ns | 1.69 ns | ss_1v08_125 | met |
| decision_time_high | at most 1.8 ns | 1.94 ns | ss_1v08_125 | missed, pending |
| ladder_current | at most 250 uA | 232 uA | ff_1v32_m40 | met |
| offset_trimmed (30 samples, three corners) | within 4 mV | -7.75 mV, 41 of 90 samples outside | ss_1v08_125 | missed, pending |
| offset_held_cold | within 8 mV | -15.5 mV, 15 of 90 outside | ss_1v08_125 | missed, pending |
| offset_held_hot | within 8 mV | -15.5 mV, 22 of 90 outside | ss_1v08_125 | missed, pending |
| offset_untrimmed (printed) | none | -31.5 to 29.5 mV | three corners | printed |
| model_agreement, model_sndr, model_dnl | 6 mV, 23 dB, 0.25 LSB | model not built | | pending |
| logic bench, reset test, flow | 0, 0, 0 | not built | | pending |

The sine bench also prints a transistor-level SNDR of 25.6 dB at tt_1v20_27 for a 96.9 MHz full-scale sine (64 samples, 31 cycles), which has no row. In the same run the ramp transitions at tt_1v20_27 without mismatch lie 1.75 mV below their tap at tap 1 and 7.85 mV above it at tap 15.

## Use

    make typ      the whole converter in ngspice at typical: trim, then a near-Nyquist sine, with power and SNDR
    make test     builds the netlists and the co-simulation library, and runs the measurement and logic tests

`make cal CORNER=ss_1v08_125` runs the start-up trim on transistors with the logic co-simulated, and prints each comparator's code and the distance of its transition from its tap. `make budget` prints the error budget and the slice study. `make netlist` and `make cosim` build the netlists from the schematics and the d_cosim library.

## Sign-off

The project is judged by `signoff`, a sign-off command that must be installed on the machine (`signoff help`). `signoff run signoff/akacat.toml` runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason. CI (.ci/run) builds everything from source, runs `make test`, then `signoff run` whole, and prints signoff/pending.

Other tools needed: ngspice 45, xschem, Verilator (through ngspice's vlnggen), Icarus Verilog, GNU make, and Python 3 with numpy, pytest and matplotlib. The IHP SG13G2 kit must be under $PDK_ROOT.

## Run time

CPU time on this machine (8 cores), ngspice on one thread a run:

| Run | CPU time |
| --- | --- |
| one converter run (trim and 128-sample ramp, 875 ns, schematic, no mismatch) | 981 s at ss_1v08_125, 1145 s at ss_1v08_m40, 1103 s at ff_1v32_m40 |
| one trim run (seven comparators, 25 two-cycle trials, tt_1v20_27, no mismatch) | 109 s |
| the whole CI run (.ci/run on a fresh clone, 2026-12-25) | 286 minutes, 37 minutes of wall time |

The converter and trim times come from `signoff sim` runs of each bench alone at that corner, timed with /usr/bin/time. The CI time is what .ci/run printed at its end. The whole run misses the aim of 30 minutes of wall time. The 90 trim runs (30 samples at three corners) and the six converter runs take most of it.
