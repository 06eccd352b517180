Design review
=============

The plan was reviewed once before any design work, by reviewers who had no part in it and read only the specification, the locked limits and the plan. They worked concrete cases by hand and with small numpy models of the trim search. A second reading of the plan raised three more cases (R12 to R14). Each case is kept below with its severity, what was done about it and the test or run that now covers it.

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
     - The trim bench drives the comparator as the core does: vin through its 1.5 kohm share of the line and its 3 fF share of the wire, the tap through the ladder's kick resistance and its decoupling capacitor. Both gate paths carry a matched 1.5 kohm resistor, and the tap side carries an off switch equal to the unused mux switch.
     - offset_trimmed, offset_held_cold, offset_held_hot
   * - R3
     - A width trim follows I_D/g_m, which moves with temperature, so a held code drifts by the correction times (1 - k).
     - high
     - The pair keeps 2.5 um2 a side (4.2 um by 0.6 um). The study takes k from runs at -40, 27 and 125 C.
     - offset_held_cold, offset_held_hot, make budget
   * - R4
     - The step grows from the lowest tap to the highest, so one slice size cannot meet both the range and the step limit.
     - high
     - The unit slice is a parameter of cat_pair, set in three tap groups: 0.3 um for taps 1 to 5, 0.25 um for taps 6 to 10 and 0.2 um for taps 11 to 15.
     - trim bench at the first and last tap of every group and at tap 8, make budget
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
     - One cycle is discarded after cal falls, and cal_done rises at edge 39.
     - the logic testbench, trim_cycles
   * - R9
     - The current through the 10 ohm reference sources moves the end taps by about 2 mV.
     - medium
     - The drop is a gain error, kept outside the per-comparator shares. The benches drive each reference through 10 ohm.
     - code_error, model_agreement (not built yet)
   * - R10
     - The trim runs alone exceed the 30-minute aim.
     - medium
     - Seven taps share one deck, and each trial is a single evaluation from the operating point. The CPU time of each run is recorded in the README.
     - the CI run time in the README
   * - R11
     - Truncation leaves neighbours' residuals on opposite sides, so the DNL stretch row is unlikely.
     - medium (stretch)
     - None beyond R1. The row is a stretch row and gates nothing.
     - model_dnl (not built yet)
   * - R12
     - In calibration both gates sit on one tap, while in operation the vin gate sees the line and the tap gate sees several pF, so the vin gate's kick is neither trimmed nor reduced by the tap capacitors.
     - high
     - A matched 1.5 kohm rppd sits between the tap and the tap-side gate and another in the calibration path to the vin gate, so both gates dip alike in both modes. The first 30-sample trim run showed the remaining part of the case: with a 20 fF stand-in for the line at the vin gate, the mean residual was -1 to -3.3 mV. With the wire's true share of 3 fF the threshold at code 0 came within 0.25 mV of zero (trim bench, tt_1v20_27, no mismatch).
     - offset_trimmed over 30 samples
   * - R13
     - Without a track-and-hold each comparator samples at its own instant, which depends on its tap voltage, and the model has no sampling instant.
     - high
     - The model is not built yet. Its description requires the effective sampling instant at the lowest, middle and highest taps with rising and falling inputs at each corner, and a comparison of its codes with the transistor sine run.
     - the model rows (pending)
   * - R14
     - The trim bench ran only taps 1 and 15, so neither the middle group nor the critical taps of the outer groups were seen.
     - medium
     - The trim bench runs taps 1, 5, 6, 8, 10, 11 and 15 and reports the worst signed value of each figure under the row's name.
     - offset_trimmed, offset_held_cold, offset_held_hot
