Design notes
============

Each entry is a failure met while the circuit and its benches were built, with its cause and its fix.

Gate kick from a strong tail
----------------------------

With a tail switch of 8 um the source node of the pair fell by about 0.5 V at the clock edge, and the gates followed it through their series switches. The trim steps measured on that circuit (a single-comparator transient at tt_1v20_27) were erratic. The tail was cut to 0.5 um by 0.5 um (about 25 uA on average), which keeps the source swing small and the steps uniform. The comparator still decides in 1.0 ns at typical and 1.65 ns at ss_1v08_m40 (decision bench, schematic, no mismatch).

Hysteresis from the NAND latch
------------------------------

The first comparator drove the NAND SR latch straight from the StrongARM outputs. In a variant of the trim bench at tt_1v20_27 without mismatch, the threshold measured after a low decision was about +3 mV and after a high one about -6 mV, a hysteresis of 8 to 11 mV over taps 1, 8 and 15. The input load of a NAND gate depends on the state of its other input, so the latch state unbalanced the StrongARM outputs. With two equal inverter loads in place of the latch the two thresholds agreed to 0.2 mV. The sr_latch now buffers both inputs through two inverters before the NAND gates, so the StrongARM sees the same load in every cycle.

Slice steps lost in the gate kick
---------------------------------

With the main device at 8.4 um by 0.3 um, 0.15 um slices, 1 um and 2 um mux switches and the 1.5 kohm matching resistors, four units moved the threshold by under 1 mV (trim bench variant, tt_1v20_27, no mismatch), and at tap 15 a tap-side slice moved it the wrong way. Each enabled slice adds gate charge that the series resistance must supply while the source node falls, so with a high resistance the slice lowers its own gate by about as much as it adds current. The main device became 4.2 um by 0.6 um (the same 2.5 um2), the slices moved to 0.6 um length for a larger width ratio, and the mux and always-on switches grew to 4 um and 8 um. Four units of 0.3 um then gave 10 to 14 mV with the right sign at every tap in the same bench variant, which then still started each trial with one evaluation 40 mV below the trial input.

Unequal gate loads
------------------

The vin-side gate carries two mux switches, one of them off, while the tap-side gate carried only the always-on switch. An off switch of the same size was added on the tap side, so both gates see the same junction and overlap load in both modes.

Supply node replaced by a parameter
-----------------------------------

In the ladder bench every node of the core that should have been at vdd sat at 0.45 V in the operating point, the calibration switches conducted, and the references seemed to deliver 255 uA instead of 160 uA (ladder bench at tt_1v20_27). On the long subcircuit call of akacat_core, ngspice substituted the parameter vdd, which signoff defines, for the node of the same name, so the core's supply pins were left floating. The benches now name the supply node avdd.

Control language traps
----------------------

In an ngspice control block, '>' in a let statement is output redirection, so a comparison wrote a file and returned its left side, and the bisection never moved. The benches use gt and lt. Destroying all plots after a trial also removed the vectors of the search, which live in the constant plot, so only the trial's own plot is destroyed.

Calibration and operation disagree
----------------------------------

The first 30-sample trim run at tt_1v20_27 left a residual whose mean was -1 to -3.3 mV across the taps, with 18 of 30 samples beyond 4 mV at one tap or another. The vin side of the trim bench carried 20 fF at the end of its 1.5 kohm share, which steadied the vin gate against the kick in operation while both gates sat behind bare resistors in calibration. The share of the line's capacitance is its wire, 3 fF a comparator, since each comparator's own mux junctions are already inside it. With 3 fF the threshold at code 0 in operation came within 0.25 mV of zero at every tap (trim bench, tt_1v20_27, no mismatch).

Trials that start from the operating point
------------------------------------------

A trim bench whose every trial was one evaluation from the operating point measured (tt_1v20_27, no mismatch) a step of only 0.7 to 1.1 mV for four units of 0.3 um, against 1.4 to 1.8 mV when the same input was held for two or four evaluations. The source node of the pair floats while the comparator resets and is charged back through the pair, so its level at the start of an evaluation depends on the evaluation before. From the operating point it starts fully charged, which no evaluation in a running converter sees. Each trial now holds its input for two evaluations and reads the second, and the unit slices grew to 0.45, 0.35 and 0.28 um for the three tap groups. The 30-sample run at tt_1v20_27 then gave steps of 2.2 to 3.8 mV a unit and a worst residual of -4.75 mV at 27 C (3 of 30 samples beyond 4 mV), 7.5 mV at -40 C and 10.5 mV at 125 C.

Slow decision when slow and hot
-------------------------------

At ss_1v08_125 the highest tap decides in 1.94 ns at 5 mV overdrive against the 1.8 ns limit (decision bench, schematic), while ss_1v08_m40 gives 1.67 ns. The 0.5 um tail chosen against the gate kick carries too little current when slow and hot. The fix is still open, because a stronger tail moves the trim steps and the kick that the trim rows depend on. The row stands in signoff/pending.

Transitions that drift with the code
------------------------------------

In the converter bench at tt_1v20_27 without mismatch (the CI run of 2026-12-25), the transitions lie from 1.75 mV below their tap at tap 1 to 7.85 mV above it at tap 15, a span about 2.7 % wider than the ladder's. The trim compares each comparator with its own tap, so it cannot see this, and every code ends at 0. The more comparators that decide for vin, the more gate charge their falling drains draw from the shared vin line through its 100 ohm, which is one likely cause. The error is within the 1 LSB of the code error rows, and the budget study charges it to the kickback share.
