Design review
=============

The plan was reviewed once before any design work, by reviewers who had no part in it and read only the specification, the locked limits and the plan. They worked concrete cases by hand and with small numpy models of the trim search. A second reading of the plan raised three more cases (R12 to R14). The later rounds are in the sections below the table. Each case is kept below with its severity, what was done about it and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Each slice has its own threshold error, so the step from code 3 to code 4 can be far from one unit and a truncating search can leave more than 4 mV.
     - high
     - Every slice is its own instance (no m=). The slice study draws each slice's mismatch and keeps the step near 2.5 mV.
     - make budget (printed failure chance), offset_trimmed over 30 samples at three corners
   * - R2
     - The residual is measured in operation after a trim in calibration, so any difference between the two modes lands in the 4 mV row.
     - high
     - The trim bench drives the comparator as the core does: vin through its 1.5 kohm share of the line and its 3 fF share of the wire, the tap through the ladder's kick resistance and its decoupling capacitor. The tap side carries an off switch equal to the unused mux switch. The first build also had a matched 1.5 kohm resistor in each gate path. The static preamplifier of the present comparator holds its source node steady through the clock, so the gates see almost no kick and the resistors were removed.
     - offset_trimmed, offset_held_cold, offset_held_hot
   * - R3
     - A width trim follows I_D/g_m, which moves with temperature, so a held code drifts by the correction times (1 - k).
     - high
     - The pair is 28 unit fingers of 0.6/0.6 um a side (10.1 um2), and each slice is one to four more such fingers. The study takes k from runs at -40, 27 and 125 C.
     - offset_held_cold, offset_held_hot, make budget
   * - R4
     - The step grows from the lowest tap to the highest, so one slice size cannot meet both the range and the step limit.
     - high
     - The first build set the unit slice in three tap groups. The present comparator has one cell for every tap. Its preamplifier's tail current is fixed by a mirror and its pair runs near weak inversion, so the step (one 0.6/0.6 um finger against 28 in the main device) changes far less across the taps than the step of a clocked pair.
     - trim bench at taps 1, 3, 5, 8, 11, 13 and 15, make budget
   * - R5
     - All fifteen comparators kick at once, and the taps and the vin line see different source resistances, which calibration cannot see.
     - high
     - A 7.4 pF cap_cmim on every tap, the matched resistors of R2, and the converter bench, which prints each transition's distance from its tap.
     - code_error, code_error_typical, the converter's printed distances
   * - R6
     - At the lowest tap when slow and cold only the PMOS of a gate switch conducts, and an isolated gate follows the falling source node.
     - medium
     - The mux and always-on switches are 4 um NMOS and 8 um PMOS.
     - decision_time_low at ss_1v08_m40
   * - R7
     - Sampling the thermometer on the falling edge of clk leaves little time after a slow decision.
     - medium
     - The thermometer register is clocked by the falling edge of clk_cmp, and the bridges of clk_cmp and the thermometer have equal delays.
     - converter rows at the slow corners, flow slack (not built yet)
   * - R8
     - When cal falls, the gates return their tap charge to the vin line and corrupt the first conversion.
     - medium
     - cal_done rises two search windows (18 cycles) after cal falls, at edge 56, so that vin and the taps recover before the first conversion (see R42).
     - the logic testbench, trim_cycles
   * - R9
     - The current through the 10 ohm reference sources moves the end taps by about 2 mV.
     - medium
     - The drop is a gain error, kept outside the per-comparator shares. The benches drive each reference through 10 ohm.
     - code_error, model_agreement (not built yet)
   * - R10
     - The trim runs alone exceed the 30-minute aim.
     - medium
     - Seven taps share one deck. Each temperature is one transient that stops, alters its sources and resumes for every trial. The CPU time of each run is recorded in the README.
     - the CI run time in the README
   * - R11
     - Truncation leaves neighbours' residuals on opposite sides, so the DNL stretch row is unlikely.
     - medium (stretch)
     - None beyond R1. The row is a stretch row and gates nothing.
     - model_dnl (not built yet)
   * - R12
     - In calibration both gates sit on one tap, while in operation the vin gate sees the line and the tap gate sees several pF, so the vin gate's kick is neither trimmed nor reduced by the tap capacitors.
     - high
     - The first build put a matched 1.5 kohm rppd in both gate paths. With 3 fF for the wire's share of the line the threshold at code 0 came within 0.25 mV of zero (trim bench, tt_1v20_27, no mismatch). The static preamplifier removes the kick at its source, because its source node no longer moves with the clock.
     - offset_trimmed over 30 samples
   * - R13
     - Without a track-and-hold each comparator samples at its own instant, which depends on its tap voltage, and the model has no sampling instant.
     - high
     - The model is not built yet. Its description requires the effective sampling instant at the lowest, middle and highest taps with rising and falling inputs at each corner, and a comparison of its codes with the transistor sine run.
     - the model rows (pending)
   * - R14
     - The trim bench ran only taps 1 and 15, so neither the middle group nor the critical taps of the outer groups were seen.
     - medium
     - The trim bench runs taps 1, 3, 5, 8, 11, 13 and 15 and reports the worst signed value of each figure under the row's name.
     - offset_trimmed, offset_held_cold, offset_held_hot

Measurements of the first build
-------------------------------

The first build's results were read again against its waveforms and against a probe of the slices, and ten cases were raised (R15 to R22). A fresh reviewer then read the revised plan and raised five more (R23 to R27). Together they led to the present comparator, a static preamplifier with wide unit slices in front of a StrongARM latch with a clocked tail, one cell for every tap.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R15
     - A bisection that meets the edge of its window prints the window's last midpoint as if it were measured. The -31.5, -7.75 and -15.5 mV of the first build's results were such edges.
     - high
     - Every bisection of the trim and decision benches widens its window by one width at the edge it met and goes on. After eight widenings the bench prints no figure and the row fails.
     - tests/test_benches.py (an offset beyond the first window, and the widening in both directions), every trim row
   * - R16
     - ngspice keeps the old value of a failed meas, so the decision bench's second pass could print the first pass's time, and CI ran one configuration only.
     - medium
     - Every time starts negative before its meas, and a negative or missing time prints nothing. .ci/run runs every configuration in signoff/.
     - tests/test_benches.py (a measurement that fails), the comparator configuration in CI
   * - R17
     - While the source node fell at the clock edge, the main gates dipped 30 to 44 mV and an enabled 4-unit slice's gate 67 to 114 mV behind its 0.3/0.6 um transmission gate, so the step bent with the code and followed temperature.
     - high
     - The input pair became a static preamplifier. Its source node sits on a mirrored tail current (6/1 um, 4:1 from a 1.5/1 um diode), so it no longer falls at the clock edge. Each slice's transmission gate scales with its weight (0.3/0.6 um for one unit up to 1.2/2.4 um for four). The gates still dip 7 to 18 mV as the StrongARM fires, through the pair's gate-drain capacitance (make budget), so the 1 mV tracking rule is not met yet.
     - make budget (gate tracking), offset_held_cold, offset_held_hot
   * - R18
     - The untrimmed sigma of 4.0 to 7.2 mV was about twice what the pair alone gives, because the latch added as much as the pair.
     - high
     - The pair grew to 28 unit fingers of 0.6/0.6 um a side (10.1 um2), and the latch sits behind the preamplifier's gain, which divides its offset at the input. The loads were widened to 2.4 um against the drawn wiring for a while, which halved the gain, and returned to 1.2 um once the SR latch outputs no longer ran beside the gates (see the design notes). make budget then puts 1.77 mV of sigma on the pair against 1.5 to 1.8 mV on the StrongARM, and the untrimmed sigma is 2.2 to 2.7 mV, within the 4 mV target. The latch still adds about as much as the pair.
     - make budget (split between pair and latch), offset_untrimmed (printed), offset_trimmed
   * - R19
     - The search truncates, so the residual lies anywhere up to one step, and steps reached 3.8 mV.
     - high
     - The unit slice is one finger of the main device (1 of 28). make budget measures a unit step of 1.875 to 2.5 mV over the bench taps and the three trim corners.
     - make budget, offset_trimmed
   * - R20
     - In the core the transitions ran from 1.75 mV below tap 1 to 7.85 mV above tap 15 with every code at 0, a kick that the trim cannot see.
     - high
     - The preamplifier isolates the shared vin line from the latch, and the gates no longer follow a falling source node. The kick bench measures the threshold of comparators 1, 8 and 15 in the full core by bisection, under the project's own row core_kick (within 2 mV at every corner).
     - core_kick, code_error
   * - R21
     - decision_time_high was 1.94 ns at ss_1v08_125 with a 0.5/0.5 um tail.
     - medium
     - The latch is driven by the preamplifier's outputs and has a 1/0.13 um clocked tail, and the SR latch devices are 2 um against the drawn wiring. On the extracted comparator the slowest decision is 1.57 ns at ss_1v08_125 (the CI run of the drawn comparator, both configurations).
     - decision_time_low, decision_time_high, the comparator configuration's decision_time
   * - R22
     - The whole CI run took 286 CPU minutes, 37 minutes on 8 cores, before any extraction.
     - medium
     - The trim bench runs each temperature as one transient that stops, alters its sources and resumes for every trial. The README keeps the CPU time by bench.
     - the run-time table of the README, the time .ci/run prints
   * - R23
     - With 0.45/0.6 um unit slices each slice's own threshold error is about 0.3 of its step, so a 30-sample run fails 4 mV with more than even odds.
     - high
     - Every slice finger is a 0.6/0.6 um finger of the main device's size, whose own error is about 0.12 of the step.
     - make budget (the 3-to-4 step's sigma and the predicted failure chance), offset_trimmed
   * - R24
     - Nothing in the revised plan recovered the decision time at the highest tap when slow and hot.
     - high
     - As R21.
     - decision_time_high at ss_1v08_125
   * - R25
     - A 15 % dip rule allowed more step error than the targets it served.
     - medium
     - The rule is an enabled slice's gate within 1 mV of its main gate and the two main gates' dips within 1 mV of each other. It is not met yet. make budget measures 0.9 to 5.2 mV between a slice's gate and its main gate and 1.0 to 6.2 mV between the two dips, from the StrongARM's kick through the pair's gate-drain capacitance.
     - make budget (gate tracking)
   * - R26
     - Once the comparator is drawn its benches simulate the extraction, so a circuit fault in its schematic moves no figure.
     - medium
     - The circuit fault first sat in the clock driver, which stays schematic. It now lengthens the StrongARM's tail in the comparator's schematic, and its build draws and extracts the comparator again from that schematic, so the extraction carries the slip (R55).
     - the strongarm_tail_length fault
   * - R27
     - The plan's run time reached about 450 CPU minutes before extraction.
     - medium
     - As R22, and the extraction's slow-down is measured on one converter run.
     - the run-time table of the README

Review of the redesigned comparator
-----------------------------------

The static preamplifier, the clocked-tail latch and the single cell changed the architecture, so a reviewer who had no part in the change read the changed plan and the schematics against the specification before the 30-sample runs. It worked from operating points and .noise runs of the comparator at every corner and from the trim bench. Its cases are R28 to R41.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R28
     - A disabled slice's gate is pulled to the source node by a 0.15 um NMOS with its gate at vdd. At tap 15 at ss_1v08_125 the source node sits at 0.53 to 0.63 V, 50 to 94 mV below that switch's threshold, so a slice switched off after the search kept its gate charge for up to a microsecond and the residual was read with stale slices on.
     - high
     - A 0.6 um PMOS in parallel makes each kill switch a transmission gate to the source node. A 6-sample trim run at ss_1v08_125 (signoff sim, schematic) then gave a residual within -2.19 to 2.44 mV.
     - offset_trimmed at ss_1v08_125, the trim bench at taps 13 and 15
   * - R29
     - The tail mirror has 43 mV of headroom at tap 1 at ss and -40 C.
     - medium
     - None yet. The margin is small but positive on the schematic, and is to be read again on the extraction.
     - decision_time_low at ss_1v08_m40, offset_trimmed at tap 1
   * - R30
     - The triode loads might clip the preamplifier's outputs at the slow corner.
     - low
     - None needed. The outputs sit near 0.87 V at ss, 0.96 to 0.99 V at tt and 1.05 to 1.08 V at ff, inside the latch's input range.
     - decision_time_low, decision_time_high
   * - R31
     - Each static preamplifier draws 95 to 102 uW at tt, about 1.5 mW for fifteen, so the converter's estimate is 2.0 to 2.2 mW against 2.5 mW.
     - medium
     - None yet. A shared bias branch or a 1:8 mirror would save about 0.3 mW if the margin is needed.
     - power at tt_1v20_27 (sine bench)
   * - R32
     - The tail current runs from 38 to 110 uA over the corners, so the preamplifier's gain (2.9 to 4.5) and its time constant (0.26 to 0.46 ns) move with it.
     - low
     - None needed. The decision time and the step are judged at every corner.
     - decision rows, trim rows
   * - R33
     - At ss_1v08_125 the preamplifier's gain falls to 2.9, so the latch's offset may be more than half of the pair's at the input.
     - medium
     - The budget prints the split between pair and latch by sensitivity. With the 1.2 um loads the StrongARM carries 1.5 to 1.8 mV of sigma at the input against 1.77 mV for the pair (44 to 51 % of the variance on the pair), more than half of the pair's part. The trim rows are met with that split, so the sizes stand.
     - make budget, offset_untrimmed (printed)
   * - R34
     - With a unit step of 1.7 to 2.4 mV, seven steps cover about 13.6 mV, or 3.4 sigma only if sigma is at most 4 mV. With r of about 0.12 the worst residual is about s (1 + 2.5 sqrt(7) r), 3.6 mV.
     - medium
     - None beyond the budget. The margin to 4 mV is small.
     - make budget, offset_trimmed over 30 samples at three corners
   * - R35
     - The held codes drift by about 3.4 mV across temperature, which with the residual reaches about 7 of the 8 mV.
     - medium
     - None beyond the budget, which takes k from runs at -40 and 125 C.
     - offset_held_cold, offset_held_hot
   * - R36
     - core_kick had been run at tt only.
     - medium
     - The kick bench runs at every corner in CI.
     - core_kick
   * - R37
     - The comparator's noise is not printed anywhere.
     - low
     - The reviewer's .noise runs estimate 0.45 to 0.61 mV rms at the input, an estimate because the devices are silent in transient. The budget study does not print it yet.
     - none yet
   * - R38
     - Settling of the taps and the skew of the sampling instant over the taps.
     - low
     - The skew needed nothing, at about 4 mV equivalent at full-scale slope, inside the code error rows. The taps settle within the period from a conversion's kick, but not from the charge that the end of the trim leaves on them, which takes tens of nanoseconds (R42).
     - code_error, the converter bench, offset_trimmed
   * - R39
     - The trim bench widened its window asymmetrically at its high edge, so a second widening could skip a stretch of offsets.
     - medium
     - The high-edge widening now mirrors the low edge, and the bench tests hold the result to 0.07 mV after the trim.
     - tests/test_benches.py
   * - R40
     - The plan still described gate resistors, tap groups and dip rules of the first build, and the locked decision_time text speaks of every tap group, while there is now one comparator cell.
     - low
     - The design documents describe the present comparator. The locked text is not the project's to edit, and with one cell every tap group is that cell.
     - this document, the design notes
   * - R41
     - The bias branch has no feedback and no start-up row.
     - low
     - None needed. The PMOS current source of the diode has no second stable state, so the branch starts with the supply.
     - every transient bench, each of which starts from the operating point

Review of the wait after the trim
---------------------------------

The residual after the trim on the drawn comparator read 2 to 3 mV low because the taps had not settled when it was read, and the sequencer was changed to wait two search windows with cal low before cal_done. A reviewer who had no part in the change read it against the specification and the plan. It ran the logic testbench in Icarus on the changed logic and a numpy model of the ladder against the trim bench's tap networks, and no SPICE. It found no locked row at risk and raised R42 to R47. R48 came from the flow of the logic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R42
     - Eighteen cycles give the middle tap only 2.1 time constants at wcs and 27 C, so about 0.3 mV (typical) to 0.8 mV (trimmed at 125 C) of the charge is left at the first conversion, always on the negative side.
     - medium
     - The wait cannot exceed 26 cycles within the 64 of trim_cycles. The remainder was measured instead: the 30-sample trim runs on the drawn comparator meet offset_trimmed with 0.8 mV or more to spare at every trim corner.
     - offset_trimmed
   * - R43
     - The trim bench's single tap resistor settles the outer taps faster than the ladder does.
     - low
     - None needed. The difference is at most 0.15 mV after 90 ns, and the bench is slightly pessimistic at the middle tap. Its search also changes codes every two cycles against the logic's nine, which leaves the taps more charge when cal falls.
     - the design notes
   * - R44
     - The documents still gave the old count of 39 cycles with one cycle of recovery.
     - medium
     - The README, the design notes, R8, R38 and the datasheet give 56 cycles. The model runs the logic itself and waits for cal_done. The plan's own count is not the project's to edit.
     - logic_bench, trim_cycles
   * - R45
     - CI run time grows, by about 10 % for a converter run, 17 % for a sine run and 17 more evaluations for each trim sample.
     - medium
     - Measured in the CI run and given in the README's run-time table. The benches keep the wait, because they must mirror the product.
     - the README's run-time table
   * - R46
     - The cause was not separated from the layout fix made at the same time.
     - low
     - The design notes give the trim runs with one, nine and 27 cycles of wait on the same extraction with the new track order, so the remaining cause after the layout fix is the taps' settling.
     - offset_trimmed, the design notes
   * - R47
     - The logic testbench did not invert the tie comparator after cal fell, and the co-simulation test read the codes only before cal_done.
     - low
     - The logic testbench inverts every comparator's answer from the fall of cal on, and the co-simulation test reads the codes again at 375 ns and requires them unchanged.
     - tests/test_logic.py, tests/test_logic_cosim.py
   * - R48
     - The logic has no reset synchroniser, so an asynchronous release of rst_n can free its registers in different cycles.
     - low
     - None in the logic. rst_n is asserted asynchronously and must be released synchronously to clk, which the datasheet requires of the integrator. The flow bounds rst_n's path with a maximum delay.
     - the datasheet, the flow

Review of the built converter
-----------------------------

A reviewer who had no part in the design read the built converter (the model, the logic, the flow and the drawn comparator) against the specification and ran the whole CI on a slower machine. Its cases are R49 to R60. Those that the sign-off and the benches needed were taken up first. R51, R52, R53, R56 and R58 change the circuit, its drivers or the drawn comparator and are taken up after them, so they stand open below with no fix yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R49
     - The model bench kept every block run's log under a hash and later runs read it, so core_kick, the model rows, model_agreement and the ladder fault were judged on runs that other benches had made, and the hash left out the kit's model files.
     - high
     - The kept runs are gone. Every bench simulates every figure that it prints in its own run folder, and core_kick is the plain deck benches/kick.sp again.
     - tests/test_isolation.py (two model runs in a row simulate every deck and write nothing outside their folders), the design notes (two signoff runs of the model bench in a row)
   * - R50
     - The whole CI run took 153 minutes and 925 CPU minutes on an 8-core machine at 2.0 GHz, over the 120 minutes in which a submission must land.
     - high
     - The benches' own cost was cut and no row, sample or corner: the trim bench holds taps 1, 8 and 15 with bisections sized to the rows, the model takes its step from a coded residual in its trim deck and both decision overdrives from one deck, the kick deck bisects a narrower window, the ladder fault reruns one model run, and every stop of a paused transient is one that a time step cannot pass. The seven-tap trim bench stays a make target.
     - the README's run-time table and the CPU time that .ci/run prints for each configuration
   * - R51
     - The preamplifier's tail current follows the supply, and power has 1.6 % of margin at typical.
     - high
     - Open. A shared bias is the next change to the circuit.
     - power
   * - R52
     - The logic reaches the fifteen comparators through ideal bridges.
     - high
     - Open, with the shared bias.
     - the converter rows
   * - R53
     - A reset released near a clock edge can stretch the trim past 64 cycles.
     - medium
     - Open, with the shared bias.
     - logic_bench, trim_cycles
   * - R54
     - make budget printed no share of the specification's error budget.
     - high
     - make budget prints the residual, ladder mismatch, kickback and metastability shares at 27 C and across temperature, each from a run that it names, and judges each comparator's threshold error in the core, the four parts added with their signs, against the quarter and half LSB.
     - make budget, the budget's README
   * - R55
     - The planted clock driver fault stopped clk_cmp, so it was caught by a missing figure and not by its limit.
     - medium
     - No slip of the clock driver can pass the limit with a printed figure, because the bench times the decision from clk_cmp itself. The fault now draws the StrongARM's clocked tail 1 um long, which gives 2.22 to 2.29 ns at ss_1v08_125 with the figure printed. The ladder fault is aimed at the project's own row model_sndr_nominal, which it takes to 12.64 dB.
     - the faults check
   * - R56
     - The drawn comparator's matched nets are routed unlike each other.
     - medium
     - Open. The comparator is redrawn after the shared bias changes its devices.
     - the decision and trim rows on the extraction
   * - R57
     - layout/merge.py added a reversed finger's drain and source junctions to the wrong nodes.
     - medium
     - A reversed finger's areas and perimeters are swapped before the sum. The merged netlist of the drawn comparator had held 1.43 um2 too much junction on each main gate's node, and 4.05 and 1.35 um2 too little on the tap and on vin. It now agrees with the raw extraction on every node.
     - tests/test_layout_merge.py (unequal areas, every node's junction against the raw extraction)
   * - R58
     - No document bounds the source impedance that the kick rows assume.
     - low
     - Open, with the shared bias.
     - core_kick
   * - R59
     - The crossings were not run on the present comparator.
     - medium
     - Run again on the present drawn comparator. Every block works and meets its rows at every crossing.
     - the design notes, Crossings on the present comparator
   * - R60
     - A trim sample that missed its stop was run again at two to three times the cost and timed out on a slower machine.
     - high
     - Every paused transient stops at the first time point past its read time, which a step cannot pass, and fails if that point lies more than 0.5 ns late. There is no second attempt, and every run prints its time points and attempts.
     - the trim rows, tests/test_benches.py
