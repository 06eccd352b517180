# Error and offset budget

The error budget holds the converter's threshold error after the trim to a quarter LSB (6.25 mV) at the trim temperature of 27 C and to half an LSB (12.5 mV) from -40 to 125 C, with 1 LSB = 25 mV (vrefn at 0.65 V, vrefp at 1.05 V). The error of comparator k in the core is made of four parts: its residual offset after the trim, the ladder's tap error, the kickback that the trim cannot see, and metastability. The study adds them with their signs for every trim corner, bench tap and mismatch sample, and judges the largest result.

The offset budget behind the residual follows the comparator's offset from its sources to the trim rows. The untrimmed offset, the trim step and the slices' own mismatch set the residual after the start-up search at 27 C (offset_trimmed, 4 mV) and, with the code held, at -40 and 125 C (offset_held_cold and offset_held_hot, 8 mV). Every figure of this study is taken at the bench taps 1, 3, 5, 8, 11, 13 and 15 at the three trim corners tt_1v20_27, ss_1v08_125 and ff_1v32_m40. The study is run from the repository root:

    make -j8 budget

The top Makefile includes budget/budget.mk. The decks run in build/budget/DECK/CORNER/RUN/, each with the kit's .spiceinit and a setup.sp that holds the corner's library sections, the supply and the run's own parameters. study.py then prints its tables as Markdown, the error budget first. Of the step and sense runs the error budget reads only the three step runs at code 0, for the drift of z with temperature, so it is printed even when another of them has failed. The study exits with 1 when the threshold error misses either limit and when either part fails.

## Error budget

The threshold error of comparator k in the core is

    e = r - z + c + l + b

and it is formed for each of the three trim corners, seven bench taps and 30 samples. The trim bench reads the residual r in conversion on its own vin network, so r already holds the single comparator's own threshold at code 0 without mismatch, z. The core kick c holds that same kick together with what the full core adds, so z is taken out of r before c is added. At 27 C, r is offset_trimmed, and z and l are taken at 27 C. Across temperature, e is also formed from offset_held_cold with z and l at -40 C, and from offset_held_hot with z and l at 125 C, and the worst of the three temperatures is taken. The ladder error l is the most positive or the most negative of the 30 ladder samples at that tap and temperature, and the band b is added with a sign, each chosen to make |e| larger. The largest |e| is judged against 6.25 mV at 27 C and 12.5 mV from -40 to 125 C.

| Part | Figure | Runs |
|---|---|---|
| r | offset_trimmed (27 C), offset_held_cold (-40 C) and offset_held_hot (125 C) of each sample and tap | the trim bench's mismatch runs that mismatch.csv names |
| z | threshold less tap at code 0 without mismatch at the seven bench taps: the offset before the trim at 27 C, moved to -40 and 125 C by the step runs' drift | the seven-tap trim bench without mismatch on the drawn comparator, one run for each trim corner, collected in nominal.csv; step.sp at code 0 for the drift |
| c | kick.shift_mv (the core_kick row) of comparators 1, 8 and 15 in the full core, linear in the tap between them | the kick bench at tt_1v20_27, ss_1v08_125, ss_1v08_m40 and ff_1v32_m40, collected in kick.csv |
| l | tap voltage less vrefn + k LSB at the tap, most positive and most negative of 30 mismatch samples | ladder.sp, one run for each trim corner |
| b | the unresolved input band V = 5 mV exp(-(T - t(5 mV)) / tau), largest over taps 1 and 15 and both input directions of the corner | the decision bench at 5 and 1 mV of overdrive at the four signoff corners |

Each trim corner takes c and b from the kick and decision runs of one signoff corner: tt_1v20_27 from tt_1v20_27 (27 C), ss_1v08_125 from ss_1v08_125 (125 C), and ff_1v32_m40 from ff_1v32_m40 (-40 C), which is the only ff kick run. These runs were made at their own corner's temperature only, and the study uses them unchanged at all three temperatures of the trim corner. The kick run at ss_1v08_m40 enters only the kickback share below. z must come from the drawn comparator like r and c, because the drawn comparator has a systematic offset of its own of about -2 mV in conversion that the schematic lacks (the step decks hold the schematic, whose code-0 threshold is -0.06 to -0.19 mV at tt_1v20_27). `make trim-seven` leaves a run of the seven-tap trim bench without mismatch at each trim corner in build/runs/trim_seven_nominal_CORNER, and mismatch.py collects their offsets before the trim into nominal.csv as sample 0. Only the change of z with temperature is taken from the step runs at code 0. A missing or failed step run at code 0, a missing run without mismatch, a kick file without one of the four corners, and a sample without a figure each make the error budget fail.

The study also prints four shares, each the largest magnitude of one part over every run that it names: |r| for the residual, |l| over the fifteen taps for the ladder, |c| over the four kick corners for the kickback, and b. Their worst-case sum is an upper bound of |e| and is not judged. Its four figures come from different taps, corners and samples, their signs are dropped, and both the residual and the kickback share count the single comparator's code-0 kick. The root-sum-square of the same figures is printed for comparison.

ladder.sp instantiates the ladder schematic (build/netlist/ladder.spice) between 10 ohm reference sources, as the ladder bench does, and reads the fifteen tap voltages at the operating point. It loads the kit's mismatch sections of rsil and cap_cmim (res_CORNER_mismatch, cap_CORNER_mismatch). The kit's rsil mismatch gives each 21.3 um by 1 um segment a sigma of about 0.26 % from its sheet resistance and 0.2 % from its width. Sample n re-parses the netlist with mc_source after setseed n, so every resistor draws anew and the samples repeat from run to run. The ladder error contains the systematic error as well, mostly the drop across the two 10 ohm sources, which pulls tap 1 up and tap 15 down by about 1.4 mV at 27 C. The ladder samples are drawn independently of the trim samples, and each trim sample is paired with the ladder extreme that hurts it most.

The kick runs are signoff runs of the kick bench without mismatch, one corner at a time, each into its own folder (build/runs/kick_tt, kick_ss125, kick_ssm40 and kick_ff):

    signoff sim signoff/akacat.toml kick --corner tt_1v20_27 --out build/runs/kick_tt

kick.py collects their figures into kick.csv, which names each run and whether its comparator was the extracted one, and checks every figure against the run's own values.csv. The file is kept in the repository and written again whenever a run's values.csv is newer. The make variable budget_kick names the runs and budget_kick_csv the file, and the study fails when the file is missing or does not hold all four corners.

The decision runs use the decision bench as it stands, with its overdrive line set to 5 or 1 mV by decision.py and setup.sp included after its title. setup.sp holds the corner's library sections, supply, temperature and references, signoff's solver options (method=gear klu) and the drawn comparator (build/layout/comparator_merged.spice), so the runs match the bench as signoff runs it. The regeneration time constant is tau = (t(1 mV) - t(5 mV)) / ln 5 for each tap and input direction. The window T is the high time of clk_cmp in the same run, from its rising to its falling crossing of half the supply, because the logic's thermometer register samples the SR latches on the falling clk_cmp edge. decision.py adds that measurement at the end of the bench's control section. The register's setup time is not subtracted. The bench bisects each threshold to 0.25 mV, so the 1 mV overdrive is good to 0.125 mV.

### Results

`make -j8 budget` of 2026-12-26 ran every deck again on the seven-tap trim runs of `make trim-seven` of the same day (build/runs/trim_seven_CORNER and trim_seven_nominal_CORNER, finished 11:34 to 12:03 UTC) and on the kick runs of the present kick bench (build/runs/kick_tt, kick_ss125, kick_ssm40 and kick_ff, finished 12:01 UTC). It took 13 minutes of wall time and 96 CPU minutes, and exited with 0. The judged threshold error is:

| Range | e (mV) | Corner | Tap | Sample | T (C) | r (mV) | z (mV) | c (mV) | l (mV) | b (mV) | Limit (mV) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 27 C | +5.56 | ff_1v32_m40 | 5 | 9 | 27 | +3.125 | -2.250 | -0.741 | +0.928 | +1.1e-18 | 6.25 | met |
| -40 to 125 C | +7.78 | ff_1v32_m40 | 5 | 9 | 125 | +5.375 | -2.375 | -0.741 | +0.768 | +1.1e-18 | 12.5 | met |

z on the drawn comparator is -1.75 mV at every tap at tt_1v20_27 and ss_1v08_125 and -2.25 mV at ff_1v32_m40, while the schematic's step runs give -0.06 to -0.19 mV. The search in calibration leaves the part of the drawn comparator's offset that calibration does not see, so the mean residual of the trim runs lies near zero and a comparator in the core sits about 1.8 mV above its residual at the middle taps, where the core kick is small. The worst comparator is therefore at tap 5, not at the end taps.

The four shares, an upper bound that is not judged:

| Share | 27 C (mV) | Where | -40 to 125 C (mV) | Where |
|---|---|---|---|---|
| Residual offset after the trim | 3.12 | offset_trimmed, ff_1v32_m40, tap 5, sample 9 | 5.38 | offset_held_hot, ff_1v32_m40, tap 5, sample 9 |
| Ladder | 1.79 | ff_1v32_m40 at 27 C, tap 15, sample 15 | 2.20 | ff_1v32_m40 at -40 C, tap 15, sample 15 |
| Kickback | 1.81 | tt_1v20_27, comparator 1 | 1.81 | tt_1v20_27, comparator 1 |
| Metastability | 1.2e-09 | tt_1v20_27, tap 15, falling | 1.8e-03 | ss_1v08_125, tap 15, falling |
| Worst-case sum, upper bound, not judged | 6.73 | above the 6.25 mV limit | 9.39 | within the 12.5 mV limit |
| Root-sum-square, for comparison | 4.03 | | 6.08 | |

The ladder share is mostly systematic. Its mismatch sigma is 0.074 mV at tap 15, while the 10 ohm sources alone move tap 15 by 1.0 to 2.0 mV. Metastability is negligible at every corner. The slowest corner, ss_1v08_125, decides in 1.46 ns at 5 mV with tau of 128 ps, which leaves 7.9 tau of its 2.48 ns window. The offset study meets every target but the difference of the two main gates' dips, 1.80 to 6.12 mV against under 1 mV, which stands in signoff/pending.

The earlier `make -j2 budget` of the same day, on the trim bench's decks with trapezoidal integration at 5e-4, stopped its step run at ff_1v32_m40, code -2, at 20.7 ns of its 125 C transient with 'timestep too small' at the first node of the clock driver (xdrv.c1). The decks now integrate with gear at reltol 1e-4, and every run of the later budget finished on its first attempt.

## Runs

| Deck | Runs at each corner | Figures |
|---|---|---|
| step.sp | 9, one for each code: 0, -1 to -7 and +7 | threshold at the seven bench taps at 27, -40 and 125 C (the drift of z with temperature at code 0), and the gate kicks at 27 C |
| sense.sp | 18, groups 1 to 9 at taps 1 and 15 | threshold with one device's threshold moved, and I_D/g_m of the biased preamplifier devices |
| ladder.sp | 1, at the three trim corners | tap voltage less vrefn + k LSB of 30 mismatch samples at 27, -40 and 125 C |
| decision deck | 2, at 5 and 1 mV, at the four signoff corners | decision times at taps 1 and 15 and the high time of clk_cmp |
| mismatch.csv | one file for the three trim corners | per-tap figures of the 30-sample trim runs, written by mismatch.py |
| nominal.csv | one file for the three trim corners | per-tap figures of the trim runs without mismatch, written by mismatch.py |
| kick.csv | one file for the four signoff corners | core kick of comparators 1, 8 and 15, written by kick.py |

Each ngspice run uses one thread, and make runs as many at a time as its -j allows. `make -j8 budget` of 2026-12-26 took 13 minutes of wall time and 96 CPU minutes on an 8-core machine. The study itself takes a few seconds. While the runs go on, the budget target prints a line once a minute with the time elapsed, the runs done and the simulated time that the newest run has reached.

## Trial

Both decks hold the trim bench's netlist. step.sp holds its seven taps as they are, and sense.sp holds seven comparators at the run's tap, each on the bench's tap and vin networks for that tap. Every group of seven comparators has the bench's clock_driver, fed from the clock source, and its 0.3 pF of clock load. A threshold is found as in the trim bench: one transient for each temperature stops at the first time point past 3.2 ns after every clock edge (`stop when time > t`, which no time step can pass over), reads q, alters the vin sources and resumes. The SR latch holds the decision from about 3.2 ns after the edge until the next evaluation, so the decision read at that point is the one made in the cycle. A stop that lies more than 0.5 ns past its read time prints no figure. The first cycle of a temperature is discarded. The bisection is the bench's, seven steps on a 16 mV window (0.125 mV) that widens past an edge it ends on. At 27 C each window is centred where a 2.5 mV unit step would put the code, and at -40 and 125 C on the 27 C threshold. The decks integrate with gear at reltol 1e-4, where the trim bench uses trapezoidal integration at 5e-4, because seven latches firing together stopped one step run at ff_1v32_m40 with the bench's setting. The gate kicks are read in the last bisection trial at 27 C, at the threshold, while the comparators' clock is high.

Every run makes one attempt and prints its time points on a line of its own (`step: N time points in 1 attempt`), which the study reads and summarizes. A transient that stops short (timestep too small as the latches fire) is not run again, so its run prints no figure. A run whose bisection leaves its widest window prints no figure either.

tests/test_budget.py checks the decks' netlists and trial against the trim bench, the moved devices against the comparator netlist, the corners against the signoff limits and the kit mismatch constants against the kit's library. It also checks the ladder deck's ports and reference sources against the ladder netlist and bench, and the decision deck against the decision bench. The threshold error e is checked on made-up runs with known answers, and the study must fail on a missing or garbled code-0 step run, kick corner or sample.

## Sensitivity

Each device's threshold is moved by three kit sigmas through delvto on the device instance, which is the parameter that the kit's mismatch library draws, so the device sees the move at every terminal and bias as a mismatch sample would. One device is moved in each comparator, and its threshold is bisected against an unmoved comparator of the same run and code. The sensitivity is the threshold shift over the move.

| Share | Devices |
|---|---|
| pair | xm_in, xm_ref and the six slices |
| load | xl_in, xl_ref |
| tail | xm_tail, xm_diode, xm_ref_bias |
| StrongARM | the eleven devices of strongarm |
| SR latch | the sixteen devices of sr_latch |

The transmission gates, kill switches, input switches and enable inverters carry no bias current and only pass a gate voltage, so they are left out. A device's share is its sensitivity times its kit sigma. The threshold sigma is 3.9 mV um / sqrt(W L) for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos. The width (4 nm), length (2 nm) and current factor (0.5 % um and 0.33 % um) errors of the biased preamplifier devices are referred to the gate through their I_D/g_m at the operating point. The latch devices switch, so only their threshold error is counted.

The slices are moved where they are enabled, at codes 3 and 4 on either side, and their sensitivities set the sigma of the step from code 3 to code 4, which depends on the errors of all three slices. Between taps 1 and 15 the sensitivities are taken as linear in the tap.

## Model

The failure chances come from a numpy Monte Carlo with fixed seeds. At each bench tap and corner the untrimmed offset is drawn about the nominal code-0 threshold with the measured sigma of the trim runs, or with the sensitivity estimate. Each slice of each side gets its own threshold error. The search takes the sign from the calibration decision at code 0 and then bits 4, 2 and 1 (truncating), deciding on the calibration offset plus the code's shift and its enabled slices' errors. The residual is the conversion offset plus the same shift and errors. The held offsets add the code-0 drift to -40 and 125 C and carry the code with the shift measured at that temperature, so the factor k of each code magnitude is the measured one.

The untrimmed offset itself changes with temperature, because the latch's share is divided by the preamplifier's gain and the current factor errors follow I_D/g_m. The study predicts each trim run comparator's held offsets from its own residual, code and the measured shifts, and fits the error as a bias plus a factor times the untrimmed offset, by corner and temperature. The draws carry the fitted bias and factor and an independent spread equal to what the fit leaves.

In calibration both gates sit on the tap through equal switches, so the nominal calibration offset is taken as zero and the nominal code-0 threshold, which comes from the vin network's kick, appears in conversion only. The tap-side codes are measured at every magnitude. The vin-side codes are the tap-side shifts scaled by the ratio of the shifts at +7 and -7.

The chance that a row fails is that of any of the 30 samples at any of the seven taps and three corners (630 draws) lying beyond the limit. The study also repeats each trim run's code from its own offset before the trim, as a check of the search model.

## Mismatch runs

mismatch.csv is generated by mismatch.py from the 30-sample runs of the seven-tap trim bench that `make trim-seven` leaves in build/runs/trim_seven_CORNER, and is kept in the repository. It is written again whenever a run's values.csv is newer. mismatch.py fails when a run is missing, not finished or short of a sample, when a log cannot be read, and when a value in the run's own values.csv differs from the worst of that sample's taps, so the study never runs on a guessed spread. A sample whose bench printed no figure is kept with empty figures and counted beside the limits. The error budget then has no threshold error for that sample, so it fails. signoff leaves a row out of values.csv when any sample of the run failed, so a sample missing there is still read from its log.

The measured untrimmed sigma is that of the offset before the trim about each tap's own mean, pooled over the seven taps.

## Printed tables

| Table | Contents |
|---|---|
| Error budget | the largest threshold error e at 27 C and from -40 to 125 C with where it was found and its parts, against 6.25 and 12.5 mV, then the four shares with where each was found, their worst-case sum as an upper bound, the root-sum-square, and the runs of each part |
| Threshold error by tap | z at -40, 27 and 125 C, c, and the largest e at 27 C and from -40 to 125 C at each bench tap and trim corner |
| Ladder, Kickback, Metastability | the worst tap of each ladder run with its mean and sigma, the kick of each comparator and corner, and t(5 mV), t(1 mV), tau, window and band of each tap and input direction |
| Trim step | shift at codes 1 to 7 at -40, 27 and 125 C against 7 s, k and the nominal code-0 offset |
| Step from code 3 to code 4 | the step and its sigma from the slices' own mismatch, beside s |
| Untrimmed offset | measured and sensitivity sigma against 4 mV, and 7 s against 3.4 sigma |
| Offset split | sigma of each share at taps 1 and 15, and every device's sensitivity |
| Gate tracking | enabled slice gate against its main gate, and the dips of the two main gates |
| Trim failures | predicted chance of each row beside the runs' worst value and count beyond the limit |
