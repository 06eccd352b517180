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

At ss_1v08_125 the highest tap decided in 1.94 ns at 5 mV overdrive against the 1.8 ns limit (decision bench, schematic), while ss_1v08_m40 gave 1.67 ns. The 0.5 um tail chosen against the gate kick carried too little current when slow and hot, and a stronger tail would have moved the trim steps. The static preamplifier (below) removed the reason for the weak tail. The latch now has a 1/0.13 um clocked tail and is driven by the preamplifier's outputs, and the decision bench gives 0.42 to 0.47 ns at tt_1v20_27 and 0.72 to 0.81 ns at ss_1v08_125 (signoff sim, schematic, no mismatch).

Transitions that drift with the code
------------------------------------

In the converter bench at tt_1v20_27 without mismatch (the CI run of 2026-12-25), the transitions lie from 1.75 mV below their tap at tap 1 to 7.85 mV above it at tap 15, a span about 2.7 % wider than the ladder's. The trim compares each comparator with its own tap, so it cannot see this, and every code ends at 0. The more comparators that decide for vin, the more gate charge their falling drains draw from the shared vin line through its 100 ohm, which is one likely cause. The error is within the 1 LSB of the code error rows, and the budget study charges it to the kickback share.

The static preamplifier (below) isolates the vin line from the latch. The kick bench measures the threshold of comparators 1, 8 and 15 in the full core by bisection, every code at 0. It gave -0.02, 0.38 and 0.27 mV from the tap at tt_1v20_27 (signoff sim, schematic), and it runs at every corner under the project's own row core_kick.

Steps that bend with the code and with temperature
--------------------------------------------------

In the clocked input pair of the first build the source node fell at every clock edge, and both main gates dipped 30 to 44 mV with it. An enabled 4-unit slice's gate dipped 67 to 114 mV behind its small transmission gate, so the slice lost part of its drive, more when cold. The step bent with the code, and a held code drifted with temperature by up to 10.5 mV at typical (30-sample trim run of the first build). The untrimmed sigma was also twice what the pair alone gives, because the latch added as much offset as the pair.

The input pair became a static preamplifier with a mirrored tail current and triode PMOS loads in front of a StrongARM latch with a clocked tail. Its source node stays still through the clock, so no gate has a kick to follow, and the matched gate resistors of the first build were removed. The main device is 28 fingers of 0.6/0.6 um a side and every slice finger is one more such finger, so the slices match the main device and one unit is 1/28 of it. Each slice's transmission gate scales with its weight. The preamplifier's gain of 2.9 to 4.5 divides the latch's offset at the input.

Bisection edges printed as results
----------------------------------

A bisection whose offset lay beyond its window ended at the window's edge and printed the last midpoint, so the -31.5, -7.75 and -15.5 mV of the first build's results were window edges, not offsets. Every bisection of the trim and decision benches now widens its window at the edge it met and goes on, and prints nothing after eight widenings. The first version widened the high edge by a different amount than the low edge, so a second widening could skip a stretch of offsets. Both edges now widen alike, and the bench tests hold the residual of an offset beyond the first window to 0.07 mV.

A failed measure that printed an old value
------------------------------------------

ngspice keeps a meas variable's old value when the meas fails, so the decision bench's second pass could print the first pass's time. Every time is set negative before its meas, and a negative or missing time prints no figure, which fails the row.

Disabled slices left on at the top taps
---------------------------------------

A 6-sample trim run at ss_1v08_125 (signoff sim, schematic) gave a residual of -7.81 mV at tap 15 in a sample whose search had ended at code 0 from an offset of +4.875 mV, and -15.9 mV in another. A disabled slice's gate was pulled to the source node by a 0.15 um NMOS whose gate sat at vdd. At tap 15 at ss and 1.08 V the source node sits at 0.53 to 0.63 V, 50 to 94 mV short of that switch's threshold, so a slice switched off by the last steps of the search kept its gate charge for up to a microsecond, and the residual was read with stale slices on. A 0.6 um PMOS in parallel makes each kill switch a transmission gate to the source node. The same 6 samples then gave residuals of -2.19 to 2.44 mV after the trim, -1.69 to 1.94 mV held at -40 C and -3.19 to 4.31 mV held at 125 C. Pulling the gate to vss instead gave -2.81 mV and was not kept, because a slice gate at the source node is off by exactly zero volts at every tap.

Transients stopped as the latches fire
--------------------------------------

In the first 30-sample trim run at tt_1v20_27 with one transient a temperature, 9 of 30 samples stopped with 'timestep too small' about half a nanosecond after a rising clock edge, as the seven latches fired. The node named was the inner node of the kit's sg13g2_buf_4 that fed the clock driver. With 100 ps source edges in place of 50 ps, 6 of 30 still stopped, and with the buffer removed the trouble moved to the first inverter of the clock driver. One sample also missed its stop condition after a failed Newton iteration and ran to the end of its transient. The benches printed no figure in every such case, as they must, but each such sample failed its row.

Trapezoidal integration at reltol 1e-3 cured tt_1v20_27 (30 of 30) but still stopped 11 of 30 samples at ff_1v32_m40, and at reltol 5e-4 it stopped 3 of 30 there. Gear at reltol 1e-4 cured every stopped sample tried, at twice the run time. The trim bench therefore runs trapezoidal at 5e-4 and runs a stopped sample once more from the start with gear at 1e-4, and every bench that stops and resumes a transient checks that the transient ended exactly at its stop.

A 30-sample run at tt_1v20_27 on the drawn comparator with 1.2 um loads (signoff sim, trim) still printed nothing for one sample, both with trapezoidal integration and with gear. Its transient at -40 C passed the read time of its seventh cycle without stopping and ran to the end, in both attempts at the same cycle. A pulse source whose corners fall on every read time now gives the simulator a breakpoint there, and the same sample then stopped at every read and met every row. The trim, decision and kick benches and the budget's decks carry that source. The next 30-sample run at ss_1v08_125 still lost one sample in the same way, at 125 C, with both methods. The trim bench now runs such a sample a third time with a 30 ps limit on the time step, which gives the simulator other time points.

Input steps that did not settle
-------------------------------

The first converter run of the redesigned comparator (signoff sim, converter, tt_1v20_27, schematic) failed its own check that vin sits within 1 mV of its level at each clock edge, with 1.34 mV at the first ramp sample. That sample follows the marker step of about 0.4 V, and the fifteen grown input pairs load the line several times more than the first build's. The step was placed 1.25 ns before the clock edge. It now comes 2 ns before the edge, early in the reset phase.

Hysteresis and slow decisions from the drawn wiring
---------------------------------------------------

The first drawn comparator decided in 2.68 ns at tt_1v20_27 against 0.47 ns on its schematic (signoff/comparator.toml, decision bench, extraction). Its channel wiring put about 80 fF on each SR latch net and 42 fF on each StrongARM output. The wiring was cut to 1256 fF in all, and then to 719 fF with the SR latch placed beside the StrongARM and each net's track spanning only its own pins.

The extraction also showed a hysteresis that the schematic does not have. The threshold after a high decision sat 14 mV (tap 1) and 9 mV (tap 15) below the threshold after a low one at ss_1v08_125, against 0.5 mV on the schematic. It was measured with a copy of the decision bench that also prints its two thresholds. The latch kicks the preamplifier outputs at every decision, and the kick decays through the triode loads. With the drawn wiring on d_in and d_ref the decay was still a few percent at the next clock edge. The coupling between partner tracks (g_in to g_ref 55 fF, d_in to d_ref 20 fF) made about half of it. Grounded shield tracks cut the coupling to 1 fF but added so much capacitance that the hysteresis stayed, so empty slots were left beside each pair track instead (5.25 and 3.0 mV). The preamplifier loads then doubled to 2.4 um, which halves the decay time, and the SR latch devices doubled against their wiring. The hysteresis fell to 1.0 and 0.75 mV and the slowest decision to 1.57 ns at ss_1v08_125.

The wider loads halve the preamplifier's gain, so more of the latch's offset reaches the input. In a 2-sample trim run at tt_1v20_27 on the extraction the offset before the trim reached -14.4 mV at tap 1, beyond the seven steps of the trim, and the residual was -6.06 mV.

Extraction that slows the converter
-----------------------------------

Magic extracts each finger of a multi-finger device as a device of its own, so the drawn comparator has 150 devices against the schematic's 86. One converter run at tt_1v20_27 on that extraction had not finished after 90 minutes, against 20 minutes (1202 s) on the schematic (signoff sim, converter, one thread each, run side by side). layout/merge.py merges the parallel fingers of Magic's extraction back into one device each and keeps every capacitor, and signoff/akacat.toml simulates that netlist. A 2-sample trim run at tt_1v20_27 then took about as long as on the schematic.

Trim rows on the drawn comparator
---------------------------------

The whole signoff run of signoff/akacat.toml on the merged extraction met every converter row, the decision rows (1.57 ns at ss_1v08_125), the ladder row, power (2.49 mW) and offset_held_cold. It missed offset_trimmed at every trim corner (-6.06 mV at worst, 89 of 90 samples), offset_held_hot at ff_1v32_m40 (9.06 mV in 2 of 90 samples) and the project's own core_kick row (-1.9 to -3.9 mV at every corner). The residuals after the trim fall on a few values just below the bisection's trial points (-4.06 mV for 76 of the 210 tap values at tt_1v20_27, then -2.06 and -6.06 mV), and the core kick bench finds about -3 mV at code 0 at comparators 1, 8 and 15 alike. Two causes remain open: a difference of about -3 mV between calibration and conversion in the drawn comparator, and decisions that depend on the one before.

A probe of the trim bench that held every bisection trial for two evaluations and read the second (signoff sim, trim, tt_1v20_27, 2 samples, extraction, not kept) gave the same kind of result, with residuals of -4.06, -2.06, -1.06 and -0.06 mV. The memory is therefore not of the last decision alone. A residual just below a trial point means that the trial there read above and every later trial below it read below, as if the threshold followed the inputs of the last few trials. The schematic shows a trace of the same effect (21 of 210 residuals at -0.06 mV at tt_1v20_27). The tap node settles through the ladder's resistance into its decoupling capacitor over tens of nanoseconds, and the kick that each decision leaves on it depends on the input. A second probe fed each tap through 1 ohm instead of its share of the ladder (same run otherwise, not kept). Its residuals spread over -2.56 to 1.56 mV with no cluster at a trial point, and both samples met 4 mV. A third probe added 5 fF from each preamplifier output to the other side's gate in the merged extraction (ideal capacitors, not kept), which cancels the decision's differential kick through the pair's gate-drain capacitance. The clustering stayed (-4.06 mV at three taps of each sample), so that path is not the main one. The taps' memory of the last inputs is the cause, and it must be cut at the comparator, for example by a smaller kick on the tap-side gate or a path from the gate to the tap that the kick cannot charge, because the taps of the core have the same resistance and capacitance.

The budget study (make budget) shows a third problem that the wider loads brought. With half the preamplifier's gain, the StrongARM carries 3.9 to 4.6 mV of the offset's sigma at the input against 1.8 mV for the pair, so the untrimmed sigma is 4.4 to 5.0 mV by sensitivity, and seven steps cover only 2.8 to 3.2 sigma. The untrimmed offset reached -17.9 mV at ff_1v32_m40, beyond the trim. The gates still dip 7 to 18 mV as the StrongARM fires, through the pair's gate-drain capacitance. The fix must remove the latch's kick from the preamplifier's outputs and gates at its source, so that the loads can return to a higher gain.

Latch outputs beside the gates, and taps that had not settled
--------------------------------------------------------------

The clustering of the residuals after the trim on the drawn comparator had two causes, both found in the extraction and the trim bench.

The track order of the Tcl script put the SR latch outputs' spines and tracks beside the preamplifier's gates, with 4.37 fF from q_n to the tap-side gate and 4.08 fF from q to the vin-side gate. Each change of decision put about 5 fC on the tap-side gate, which the tap's decoupling capacitor took and its share of the ladder returned over tens of nanoseconds, so the threshold followed the last decisions. The script now places the SR latch's nets nearest the middle and the preamplifier's gates outermost. The largest coupling from a net that switches with the decision to a gate is now 0.74 fF (a StrongARM node). With the new order, core_kick came to -0.48 to 0.23 mV at tt_1v20_27 and -0.85 to 0.13 mV at ff_1v32_m40 (signoff sim, kick, extraction), against about -3 mV before. A first reorder put the SR latch's inverted input copy (s_x) beside out_in and slowed the decision at ss_1v08_125 from 1.57 to 1.63 ns, so neighbours are now nets that move the same way as a decision resolves, which gave 1.53 ns.

The residual after the trim was still read 2 to 3 mV low against the same samples held at -40 C in a fresh transient (-6.06 mV at worst in 3 samples at tt_1v20_27, signoff sim, trim, extraction). The bench read the residual one cycle after cal fell, as the logic then raised cal_done. At that moment each tap still carried the charge of the last code change (a slice's gate charged from the source node to the tap) and of the cal switches, which the tap returns through its share of the ladder in about 35 ns at the middle tap when all fifteen comparators switch together. Probes of the trim bench that skipped 9 and 27 cycles after cal fell gave -3.06 and -2.44 mV at worst on the same samples. The logic now waits two search windows (18 cycles) with cal low before cal_done, so trim_cycles is 56 against the limit of 64, and the trim bench reads the residual after the same wait. A 30-sample run at ff_1v32_m40 then met offset_trimmed (-3.06 to 1.69 mV) and offset_held_cold (-3.94 mV), and missed offset_held_hot with 9.46 mV in 3 of 30 samples (signoff sim, trim, extraction).

Held codes that drifted when hot
--------------------------------

With the preamplifier loads at 2.4 um, its gain was about half of the first redesign's, so the StrongARM's offset reached the input at about twice its share, and the StrongARM's offset drifts with temperature in a way that the slices, which act in the pair, do not follow. offset_held_hot missed 8 mV at ff_1v32_m40 in this way (9.46 mV, above). The loads had been widened against a hysteresis of the drawn comparator, and most of that hysteresis came from the SR latch outputs beside the gates, which the new track order removed. The loads returned to 1.2 um. The same 30 samples at ff_1v32_m40 then gave -2.56 to 2.44 mV after the trim, -2.94 mV at worst held at -40 C and 4.81 mV at worst held at 125 C, with the untrimmed offset within -8.38 to 3.88 mV against -11.4 to 13.4 mV (signoff sim, trim, extraction). The decision at ss_1v08_125 became faster with the higher gain, 1.45 ns against 1.53 ns, and core_kick stays within -1.65 to 0.13 mV at every corner (signoff sim, decision and kick, extraction).

Sampling instants that moved with the tap
-----------------------------------------

The first model runs at ss_1v08_m40 gave 22.36 to 22.44 dB of SNDR over four mismatch samples and 22.39 dB without mismatch, against 23 dB (signoff sim, model, extraction). Its sampling deck put the comparator at tap 1 0.74 ns (rising) and 0.78 ns (falling) ahead of the clock edge, against 0.51 and 0.47 ns at taps 8 and 15. With every instant set to the mean, the same parameters gave 25.30 dB, so the skew over the taps was the whole loss, since a near-Nyquist full-scale sine moves about 5 mV in 40 ps. At tap 1 (0.675 V) at 1.08 V and -40 C the NMOS of the vin mux switch is off and its 8 um PMOS conducts with little overdrive, so the vin gate's RC is largest there. The PMOS of all four mux switches (vin, cal, and the tap side's switch and its off copy, which keep the two gates' loads equal) grew to 24 um in three fingers. The skew fell to 0.11 ns (0.58 ns at tap 1, 0.47 ns at tap 15) and the SNDR to 24.80 dB at ss_1v08_m40 without mismatch (same bench).

Model runs that cost too much
-----------------------------

One model run first took 6 to 8 CPU minutes, of which the trim deck of fifteen comparators took about 190 s, the kick deck 108 s and the decision and sampling decks another 90 s. The kick, its references, the decision times and the sampling instants are taken without mismatch, so they are the same for the four samples of a corner. The first sample's run now keeps its log in build/model/shared under the hash of the deck and of every file that it includes, and the others wait for it and read it. The plain header drops the sample's title and seed, which otherwise made every sample's hash differ.

A ramp step that settled too slowly
-----------------------------------

With the 1.2 um loads, a short converter run at tt_1v20_27 (signoff sim, converter with a 16-sample ramp, extraction) failed the bench's own check that vin lies within 1 mV of its level at each clock edge, with 1.16 mV at the first ramp sample. That sample follows the 0.5 V step down from the full-scale marker, and the preamplifier's higher gain adds Miller capacitance to each vin gate. The marker now comes two evaluations ahead of the ramp, with the ramp's first level in between, so the big step has a whole cycle more to settle. The alignment check still fails a dout that is one edge early or late, because the evaluation between the marker and the ramp reads code 0.

Control language traps, again
-----------------------------

ngspice's control language has no elseif: a line 'elseif a = 1' was taken as part of the else branch, so the wrong branch ran. The trim bench's third attempt uses a nested if. A model run in the sine bench first stopped because its own working folder did not exist yet, and the model now creates it.

Widened windows that bounced
----------------------------

On an early drawn cut the decision bench printed no figure at ss_1v08_125. The threshold lay within one bisection step of a window's edge, and a widened window overlapped the old one by only 1/64 of its width, about two bisection steps, so the threshold could fall in the new window's edge step as well, and the search bounced between the two windows until it gave up. Every widened window of the trim, decision and kick benches now overlaps the old edge by 1/16 of its width.

Layout views that signoff could not use
---------------------------------------

signoff judged the comparator configuration's decision row as having no layout, because the decision bench also holds the clock driver. The clock driver is therefore drawn by the same script and listed with its layout in signoff/comparator.toml, while signoff/akacat.toml keeps its schematic so that the planted clock driver fault is still simulated. When the merged extraction was first made by the layout target, the planted layout fault's build ran the extraction on a layout that fails LVS and stopped, which signoff counts as no catch. The extraction now has a target of its own (make extraction), and the fault builds only the layout.

Crossings
---------

Each block's shortest bench was run once at the crossings of slow and cold, fast and hot at low supply, and the passives against the transistors. The corners are defined in benches/crossings.toml, which includes the project's configuration:

    signoff sim benches/crossings.toml decision kick ladder --corner ff_1v08_125,ss_1v08_125_bcs,ff_1v32_m40_wcs,ss_1v08_m40 -j 1 --samples 0

.. list-table::
   :header-rows: 1

   * - Corner
     - Decision time (ns)
     - Ladder current (uA)
     - Core kick, comparators 1, 8, 15 (mV)
   * - ss_1v08_m40 (ss, 1.08 V, -40 C, wcs)
     - 0.65 to 0.73
     - 177.8
     - 0.07, 1.13, 0.68
   * - ff_1v08_125 (ff, 1.08 V, 125 C, bcs)
     - 0.50 to 0.58
     - 141.1
     - -0.36, 0.13, -2.63
   * - ss_1v08_125_bcs (ss, 1.08 V, 125 C, bcs)
     - 0.72 to 0.81
     - 141.0
     - 0.14, 0.62, 0.36
   * - ff_1v32_m40_wcs (ff, 1.32 V, -40 C, wcs)
     - 0.27 to 0.30
     - 177.8
     - -0.18, 0.13, 0.18

Every block works at every crossing, on the schematic. The decision time and the ladder current meet their limits with wide margin. Comparator 15 misses the 2 mV of the project's own core_kick row at ff_1v08_125 with -2.63 mV. The trim bench at that corner, run from its deck with the corner's models, no mismatch and its first temperature set to 125 C, gives -3.375 mV at tap 15 and -1.875 mV at tap 13 at code 0 in conversion, while the search in calibration ends at code 0. The offset is therefore a difference between calibration and conversion that grows towards the top of the range at high temperature and low supply, and not a kick of the other comparators. It is listed in signoff/pending under the project's own key crossing_ff_1v08_125 until its cause is found.

The same benches were run again on the drawn comparator, after the track order and the load width changed (the sections above), with the same command:

.. list-table::
   :header-rows: 1

   * - Corner
     - Decision time (ns)
     - Ladder current (uA)
     - Core kick, comparators 1, 8, 15 (mV)
   * - ss_1v08_m40 (ss, 1.08 V, -40 C, wcs)
     - 1.18 to 1.27
     - 177.8
     - -1.18, 0.13, -0.82
   * - ff_1v08_125 (ff, 1.08 V, 125 C, bcs)
     - 0.90 to 0.98
     - 141.1
     - -0.61, 0.13, -0.13
   * - ss_1v08_125_bcs (ss, 1.08 V, 125 C, bcs)
     - 1.37 to 1.45
     - 141.1
     - -1.11, 0.12, -0.64
   * - ff_1v32_m40_wcs (ff, 1.32 V, -40 C, wcs)
     - 0.49 to 0.52
     - 177.8
     - -1.68, 0.13, -1.32

Every block works at every crossing on the drawn comparator and meets its rows, and comparator 15 at ff_1v08_125 now sits -0.13 mV from its tap. The crossing is therefore no longer pending. Its -2.63 mV on the schematic was not traced to a cause before the comparator changed.

A CI run over its hour
----------------------

The whole CI run of the version with the model (.ci/run on a fresh clone, empty HOME, 2026-12-25) spent 4790 s in the spec check alone and was stopped in the faults check. Three causes came out of a profile of the converter deck's first 250 ns at tt_1v20_27 (ngspice's rusage, six runs side by side). With any XSPICE device in a deck ngspice lowers trtol from its default 7 to 1 for the whole circuit, which doubled the time points of the converter and sine decks (12263 against 6389); `set xtrtol=7` keeps the default that the analog benches use, and took the run from 455 s to 253 s. KLU in place of Sparse 1.3 solves the same matrices about a fifth faster (352 s), and both together took 188 s with a 1 ns step limit. The step limit gained only a few percent and was not kept. KLU gave the same figures to the last digit in a 4-sample trim run at tt_1v20_27 (140 figures against the CI run's). With trtol at 7, whole converter runs at tt_1v20_27 and ss_1v08_m40 without mismatch gave the CI run's transitions at ss_1v08_m40 and two transitions one ramp step (3.1 mV) lower at tt_1v20_27, and the sine at tt_1v20_27 gave 2.4532 mW and 25.68 dB against 2.453 mW and 25.66 dB (signoff sim, converter and sine, extraction). Without mismatch every comparator sits on its tap, so its first search decision is a tie, and the fifteen trim codes ended at 0 where the CI run had -1; the two transitions that moved follow from that code. The CI run's own decks of the two mismatch samples at tt_1v20_27, run again with xtrtol and KLU on the same cells, gave the same fifteen trim codes and the same 128 ramp codes in both samples. The converter runs took about 14 minutes of wall time on a loaded machine against about 35 minutes in the CI run.

The third cause was the planted ladder fault. signoff reruns the model row's sixteen runs in a copy of the project on a share of the cores, and every run did its fifteen-comparator trim deck again, although that deck never instantiates the ladder. Every block run of the model now keeps its log under a hash of the deck, its header and the subcircuits that it reaches, so a run with the same inputs reads the kept log, and a fault in the ladder reruns only the decks that reach the ladder. The first version of that key took a subcircuit as reached when its name appeared anywhere in the deck, and the trim deck's comments name the ladder, so the ladder fault's rerun in the next CI run still did every trim deck again; the key now follows the X lines alone. The same run showed that the converter's block runs and the model's runs without mismatch did not share their logs, because signoff writes the bench's name in a comment at the top of the cells; comment lines of an included file are left out of the key.

Slice gates behind small switches, and dips that differ
-------------------------------------------------------

The budget study of the drawn comparator with the 24 um mux PMOS (make budget, step runs, schematic) found an enabled slice's gate up to 7.4 mV from its main gate at ff_1v32_m40 while the StrongARM fires, against the plan's 1 mV. The StrongARM's kick reaches each slice's gate through the slice's gate-drain capacitance, and the slice's transmission gate, 0.3/0.6 um for the unit slice, was too weak to hold the gate on its main gate. Probes with every slice switch four and eight times wider (step runs, ff_1v32_m40, hand-scaled netlist, not kept) gave 1.87 and 0.85 mV at worst. Eight times wider in fingers of 1.2 and 2.4 um then gave 1.10 mV at tap 1 at tt_1v20_27, and the switches were made ten times wider (1.5 um nmos and 2 um pmos fingers). A first try with 3 um pmos fingers stopped the Tcl script, because the kit's generator then drew the clock driver's 2 um fingers off the even spacing that the script checks. The study then gave 0.84 mV at worst over the three trim corners and seven taps, the drawn comparator grew from 8987 to about 10100 um2 with zero DRC errors and an LVS match, and its decision time at ss_1v08_125 stayed at 1.454 ns (signoff run signoff/comparator.toml). A 4-sample trim run at ff_1v32_m40 gave -1.94 to 1.69 mV over its taps after the trim and -2.19 to 2.56 mV with the codes held (signoff sim, trim, extraction).

The two main gates dip by 5 to 10 mV as the StrongARM fires, and the vin-side gate's dip is larger by 1.4 to 6.0 mV, against the plan's 1 mV. The vin-side gate sees its 1.5 kohm share of the 100 ohm input line, the tap-side gate a tap held by its decoupling capacitor. A resistor in series with the comparator's tap pin brings the two together in the budget's bench (step runs, ff_1v32_m40, not kept): 750 ohm left 2.6 to 3.1 mV, 1.5 kohm 2.0 to 2.2 mV and 3 kohm 0.5 to 1.07 mV. Such a resistor matches the dips only for the source impedance that it was chosen for, which the IP does not set, and it needs a drawn resistor in the comparator; it was not kept. The threshold shift that the difference leaves, which the trim cannot see, is what core_kick measures in the full core, and that row and code_error are met. The target stays on the pending list with its three attempts.

Operating points that went to NaN
---------------------------------

In the CI run of the tenfold slice switches (2026-12-26) the sampling deck stopped at ss_1v08_m40 before its first time point: gmin stepping and source stepping both ended with NaN on every node, so the converter bench at that corner and the four model runs there printed no figure. The same deck on the comparator of the run before had needed source stepping too, and had just passed. With 1 Tohm from every node to ground (rshunt) the operating point was found and the deck gave its figures (sampling instants 0.56 to 0.71 ns before the clock edge, against 0.47 to 0.60 ns with the narrower switches). The shunt carries 1 pA at 1 V, far below any current of the comparator, and the sampling deck keeps it.

Sampling skew from the wider slice switches
-------------------------------------------

The CI run of the tenfold slice switches (d12c4a6, 2026-12-26) met every row, and the model's SNDR at ss_1v08_m40 fell to 24.48 to 24.56 dB over the four samples, so the stretch row of 24.5 dB was missed in one sample. The switches' diffusion loads each main gate, and the vin gate's RC at tap 1, where only the mux PMOS conducts when slow and cold, set tap 1's sampling instant 0.13 ns ahead of tap 15 in the merged extraction (sampling deck, ss_1v08_m40), against 0.11 ns before. The four mux PMOS grew from 24 to 36 um (four 9 um fingers). The sampling deck on the new extraction gave a spread of 0.09 ns, and the model fed with those instants and the CI run's other parameters of sample 1 gave 24.96 dB against 24.48 dB (a probe of the model, not a bench). The decision time at ss_1v08_125 is 1.469 ns and core_kick at ff_1v32_m40 stays at -1.897 mV (signoff run signoff/comparator.toml; signoff sim, kick). The CI run of c4089cf (2026-12-26) then gave 24.87 to 25.40 dB over the sixteen model runs and 24.87 to 24.98 dB at ss_1v08_m40, and met every row. The budget study on that design, with that run's 90 trim samples as its measured spread (make budget), puts an enabled slice's gate within 0.81 mV of its main gate and the two main gates' dips 1.55 to 6.06 mV apart.

Faults check that waited on its own runs
----------------------------------------

The same CI run took 3607 s of wall time, just over the hour: 48.1 minutes in the spec check, 9.8 in the faults check and 1.5 in the comparator configuration. The ladder fault's rerun had 2 of the 8 cores, and its four samples of a corner waited for one another's kick deck, which reaches the ladder, so the four corners' kick decks ran one after another. The own row core_kick ran the same deck again at the end of the spec check. The kick row is now a command (benches/kick.py) that runs the deck as one of the model's kept block runs, so it reads the log that the converter's block runs left at each corner, with the same figures (-1.8971 mV at ff_1v32_m40 with the deck and with the command). The CI run of c4089cf then took 3565 s (59.4 minutes): 49 s to build and test, 2859 s in the spec check, 563 s in the faults check, whose ladder fault still ran its four kick decks one after another, and about 1.5 minutes in the comparator configuration. One trim sample (ss_1v08_125 sample 7) missed a read time twice and took 1534 s on its third attempt.

Results shared between benches
------------------------------

The kept block runs of the model bench broke the rule that every bench simulates what it prints. core_kick, the model rows and model_agreement read logs that another bench, sample or earlier run had left in build/model/shared, a second signoff run with build/ in place ran no kick or block deck at all, and the hash behind the kept logs left out the kit's model files. The kept runs and their hash are gone, and the kick row is the plain deck benches/kick.sp again. Each model run now simulates its own decks, which made the block runs' cost the next problem (A CI run that a slower machine could not land).

Two signoff runs of the model bench in a row at tt_1v20_27 without mismatch (signoff sim signoff/akacat.toml model --corner tt_1v20_27 --samples 0, 2026-12-26) both simulated every deck and gave the same figures (25.330 dB and 0.0165 LSB). Each log names its time points and attempt, and the bench prints each deck's CPU time:

.. list-table::
   :header-rows: 1

   * - Deck
     - First run
     - Second run
   * - trim (fifteen comparators, coded residual)
     - 1569 time points, 85 s
     - 1569 time points, 85 s
   * - kick
     - 2229 time points, 112 s
     - 2229 time points, 107 s
   * - decision (both overdrives)
     - 18789 time points, 61 s
     - 18789 time points, 57 s
   * - sampling
     - 1579 time points, 39 s
     - 1579 time points, 43 s

tests/test_isolation.py runs the model bench twice on canned logs and checks that both runs call the simulator for every deck and write nothing outside their own folders.

Stops that a time step passed over
----------------------------------

A paused transient stopped with 'stop when time = t', which needs a time point exactly at t. A step could pass over it, and the trim bench then ran the sample again with gear at reltol 1e-4 and a third time with a 30 ps step limit. The review's run of sample 7 at ss_1v08_125 was still in its fifth cycle of the second attempt when signoff's 30-minute time-out ended it, so the three trim rows had no value and the spec check ended in error. Every bench that pauses a transient (trim, decision, kick, sampling and the budget's decks) now stops with 'stop when time > t', at the first time point past the read time, which a step cannot pass. The SR latch holds its decision from the read time to the next evaluation, so the point that follows is read as well. A stop more than 0.5 ns late prints no figure. The fallbacks are gone, and every run prints its time points and its one attempt.

The seven-tap trim bench (make trim-seven, extraction) ran samples 1 to 7 at ss_1v08_125 on their first attempt, with 5598 to 5690 time points, sample 7 among them with 5619. The three-tap bench of the spec check ran all 30 samples at ss_1v08_125 and all 30 at ff_1v32_m40 on their first attempt, with 5605 to 5729 and 6266 to 6397 time points (signoff sim, trim, extraction, 2026-12-26). ff_1v32_m40 is the corner where trapezoidal integration at reltol 5e-4 had once stopped 3 of 30 seven-tap samples with 'timestep too small' (Transients stopped as the latches fire).

ngspice's echo drops commas, so '1 attempt' is printed after the word 'in'. Its standard output reaches a log only in blocks of a few kilobytes, so the converter's progress lines go to a file of their own through echo's redirection, which opens and closes the file on every line.

A CI run that a slower machine could not land
---------------------------------------------

On the review's 8-core machine the whole CI run took 153 minutes and 925 CPU minutes, and a CI run that passes 120 minutes does not land. The machine used here ran one idle decision run at tt_1v20_27 in 55.6 s (the review's machine takes 62 s), so the CPU budget of 580 such runs is 537 CPU minutes here. The cost was measured deck by deck first (signoff sim at one corner, 2026-12-26, on a machine shared with other runs):

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
   * - one trim run
     - 168 s (seven taps, 7 steps a window)
     - 49 to 51 s (taps 1, 8 and 15, 5 or 6 steps a window), 5605 to 5729 time points
   * - one model run without mismatch
     - 525 s: trim 252, kick 107, two reference decks 15, two decision decks 108, sampling 37
     - 284 to 306 s: trim 77 to 85, kick 104 to 112, one decision deck 55 to 61, sampling 37 to 40
   * - one model run with mismatch
     - about 680 s without the kept runs
     - 369 s: trim 139 to 148, kick 103 to 107, reference 7, decision 68 to 70, sampling 38
   * - one decision run, idle
     - 55.6 s
     - unchanged
   * - one converter run at tt_1v20_27
     - 1109 s of transistors, 300 s of model
     - 1113 s of transistors, 301 s of model, 21242 time points

The trim rows read the lowest and highest taps, so the spec check's trim bench holds taps 1, 8 and 15, and the seven-tap bench stays a make target (make trim-seven) for the offset budget and the README's record. Each bisection stops at the resolution that its row needs: 0.5 mV before the trim on a 16 mV half-window, 0.25 mV after it on 4 mV, and 0.25 mV with the codes held on 8 mV. Against the bench before the change, restricted to the same three taps (samples 1 and 2 at ff_1v32_m40), every code was the same and every offset within one bisection step.

The model took its step from the residual after a search in calibration and an 18-cycle wait, and two more decks gave a reference step at code 2 for runs without mismatch. Its trim deck now reads the threshold in conversion at the code that the offset asks for with a 2.5 mV unit (at least one code), so every comparator has its own step in 16 to 23 cycles in place of 41. Without mismatch that deck's own comparators at taps 1, 8 and 15 are the kick's reference, and only a run with mismatch adds the three-comparator reference deck. Both overdrives of the decision time come from one deck. The kick deck bisects a 4 mV half-window centred on each tap in 6 steps (0.125 mV) where it had bisected 16 mV in 7 (0.25 mV), because core_kick lies within about 0.1 mV of its limit at ff_1v32_m40. A converter run at tt_1v20_27 on the new model gave the same 128 ramp codes and trim codes as before and a model error of 2.875 mV against the ramp.

The decision deck's 10 ps step limit sets its 18700 time points. With 30 ps the decision times moved by at most 2 ps at tt_1v20_27 and ss_1v08_125 (0.780 to 0.843 ns and 1.364 to 1.465 ns) in half the CPU time, and with 100 ps by up to 40 ps. The limit stays at 10 ps all the same, because one idle decision run at tt_1v20_27 is the unit in which the CPU budget of the CI run is set, and a faster deck would change the unit rather than the machine.

The ladder fault reran the model rows' sixteen runs. It now fails the project's own row model_sndr_nominal, one model run without mismatch at tt_1v20_27, which the dropped decimal takes far below 23 dB.

The CI run of a93cf22 (.ci/run on a fresh clone with an empty HOME, 2026-12-26, 8 cores) then took 3532 s of wall time and 376 CPU minutes, with 2861 s in the spec check, 334 s in the faults check and 174 s in signoff/comparator.toml, and both configurations ended SIGNOFF PASS. Its own speed run took 59.8 s, so the run used 65 % of its budget of 580 decision runs. Every trim run of its 90 finished on its first attempt.

Junctions merged onto the wrong nodes
-------------------------------------

Magic extracts each finger of a multi-finger device as a device of its own and writes some fingers with drain and source swapped. layout/merge.py merged the fingers back into one device but added every finger's ad, as, pd and ps as written, so a reversed finger's source junction was counted on the merged drain and its drain junction on the merged source. On the tap switch PMOS this put 8.19 um2 on g_ref against 6.84 um2, and the merged netlist held 28.65 um2 on the tap against 32.70 um2 in the raw extraction. A reversed finger now has its drain and source areas and perimeters swapped before they are summed, so every node keeps the junction area and perimeter it had in the extraction (36 of 36 nodes agree, against 26 before).

Power that ignored the supply current's sign
--------------------------------------------

The power measurement took the magnitude of the supply charge, so a current flowing into the supply read as power drawn. It now takes the charge that vcore delivers, which is minus the integral of ngspice's branch current i(vcore), and fails when that charge is zero or negative.

Faults caught by their limits
-----------------------------

The planted clock driver fault tied a gate of the driver's last stage to vdd, so clk_cmp never rose and the decision bench printed nothing. It showed only that a broken deck fails and never tested the 1.8 ns limit. No single-value slip of the driver can test that limit, because the bench times each decision from clk_cmp's own mid-supply crossing and so cancels the driver's delay. A last PMOS a tenth of its width gave 1.668 ns at ss_1v08_125, and anything weaker stopped the comparator from deciding before the read, so no figure was printed. The fault now draws the StrongARM's clocked tail 1 um long, the length of the preamplifier's tail, instead of 0.13 um, and its build draws and extracts the comparator again. With the weaker tail the extracted comparator decides in 2.22 to 2.29 ns at ss_1v08_125 against 1.36 to 1.47 ns without the fault (1.23 to 1.28 ns at tt_1v20_27, 1.59 to 1.67 ns at ss_1v08_m40, 0.74 to 0.78 ns at ff_1v32_m40), with DRC and LVS still clean, so decision_time_high is caught by its figure.

The ladder fault first went the same way once the kick deck's windows had narrowed. With the segment between taps 8 and 9 ten times too long, the upper taps sit about 140 mV below their nominal voltages, the kick deck's bisection around the nominal tap left its widest window, and the model run printed nothing. Each window of the kick deck is now centred on its tap's operating point, which the deck reads in its first cycle, so the kick is found wherever the ladder puts the tap, and the fault reaches the model through the ladder deck's taps. The fault's model run at tt_1v20_27 then gave 12.64 dB and a DNL of 4.89 LSB against 25.33 dB and 0.017 LSB without it (signoff sim, model, in a patched copy of the project), so model_sndr_nominal catches it by its figure.

Crossings on the present comparator
-----------------------------------

The crossings were run again on the present drawn comparator, with the 36 um mux PMOS and the tenfold slice switches. Every bench simulates its merged extraction, and the kick bench is the plain deck benches/kick.sp. Each corner is one run without mismatch:

    signoff sim benches/crossings.toml decision kick ladder --corner ff_1v08_125,ss_1v08_125_bcs,ff_1v32_m40_wcs,ss_1v08_m40 -j 1 --samples 0

.. list-table::
   :header-rows: 1

   * - Corner
     - Decision time (ns)
     - Ladder current (uA)
     - Core kick, comparators 1, 8, 15 (mV)
   * - ss_1v08_m40 (ss, 1.08 V, -40 C, wcs)
     - 1.17 to 1.28
     - 177.8
     - -1.18, 0.63, -0.32
   * - ff_1v08_125 (ff, 1.08 V, 125 C, bcs)
     - 0.90 to 0.99
     - 141.2
     - -1.36, 0.15, -1.10
   * - ss_1v08_125_bcs (ss, 1.08 V, 125 C, bcs)
     - 1.37 to 1.47
     - 141.1
     - -1.62, 0.10, -1.15
   * - ff_1v32_m40_wcs (ff, 1.32 V, -40 C, wcs)
     - 0.49 to 0.53
     - 177.8
     - -1.68, 0.13, -1.32

Every block works at every crossing and meets its rows. The slowest decision is 1.466 ns at ss_1v08_125_bcs against 1.8 ns, the ladder draws at most 177.8 uA against 250 uA, and the largest kick is -1.68 mV at comparator 1 at ff_1v32_m40_wcs, within the 2 mV of core_kick. Against the earlier table on the drawn comparator, the decision times moved by at most 0.02 ns, and comparator 8's kick at ss_1v08_m40 rose from 0.13 to 0.63 mV. The model's sampling deck is a bench of its own in benches/crossings.toml, with every offset at 0 (signoff sim benches/crossings.toml sampling --corner ss_1v08_m40 -j 1 --samples 0). It found its operating point at ss_1v08_m40, where gmin stepping still fails and source stepping completes, and gave sampling instants 0.56 to 0.71 ns before the clock edge, a clock delay of 0.29 ns and a high time of 2.50 ns. These runs used the kick deck with its windows centred on the nominal taps, before they were centred on the taps' operating points.

Model codes one step from the transistors'
------------------------------------------

In the same CI run model_agreement rose to 4.125 mV at ff_1v32_m40, against 2.38 mV in the CI run of c4089cf. Without mismatch the transistors' trim ends at code 0 at every corner, because both gates sit on the tap in calibration and the first decision is a tie. The model's search decides on the offset in conversion at code 0, which the fifteen-comparator trim deck measures as -1.75 mV at every tap, so the model ends at code -1 and its transitions lie one step (about 1.6 mV) above the ramp's, on top of the ramp's own 3.1 mV steps. The offset in conversion is the drawn comparator's own: the budget's step deck, which holds the schematic, finds -0.06 to -0.19 mV at code 0 at tt_1v20_27, and the seven-tap trim bench on the extraction finds -1.94 mV without mismatch with a 0.125 mV bisection as well as with its 0.5 mV one. The model before this change took its step from the residual after the search, and its own search then ended at code 0 or -1. The remedy is to give the model the offset in calibration apart from the offset in conversion, with the drawn comparator's nominal offset in conversion only, which is not yet done. The row is met with 1.9 mV to spare.

An error budget on two views
----------------------------

The error budget first added the largest magnitude of each share, 3.19 mV of residual, 1.79 mV of ladder error, 1.77 mV of kick and a negligible metastability band, and the 6.75 mV missed the quarter LSB at 27 C (make budget, 2026-12-26). Those four worst cases come from different taps, corners and samples, and the residual of the trim bench, read in conversion on the comparator's own vin network, already holds the single comparator's nominal offset at code 0, which core_kick holds too. The study now forms each comparator's threshold error in the core with its signs, e = r - z + c + l + b, for every trim corner, bench tap and sample, and judges the largest. Its first version took z from the budget's step deck, which holds the schematic, at -0.06 to -0.19 mV at tt_1v20_27, while r and c come from the drawn comparator, whose nominal offset in conversion is about -1.9 mV. z now comes from the seven-tap trim bench without mismatch on the extraction, and only its drift with temperature from the step deck. With the seven-tap trim runs of make trim-seven and z of -1.75 mV (tt_1v20_27, ss_1v08_125) and -2.25 mV (ff_1v32_m40), the worst threshold error is 5.56 mV at 27 C and 7.78 mV from -40 to 125 C, both at ff_1v32_m40 tap 5 sample 9, against 6.25 and 12.5 mV (make -j8 budget, 2026-12-26). The worst lies at a middle tap, where the core kick is small and the drawn comparator's offset in conversion, which the search in calibration does not see, stays in the core's threshold.

A budget step run stopped by its integration
--------------------------------------------

Once the budget's decks lost their second attempt, the first `make -j2 budget` of 2026-12-26 lost its step run at ff_1v32_m40, code -2: trapezoidal integration at reltol 5e-4, the trim bench's setting, stopped at 20.7 ns of the 125 C transient with 'timestep too small' at the clock driver's first node (xdrv.c1), where seven latches fire together. The same run with gear at reltol 1e-4 finished in one attempt with 5136 time points, so both budget decks now integrate that way, and every run of the later `make -j8 budget` finished on its first attempt. The trim bench of the spec check, with three latches, keeps trapezoidal integration, and all 90 of its runs in the CI run of a93cf22 and all 90 of make trim-seven finished on their first attempt.
