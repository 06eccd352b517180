# Offset budget

The offset budget follows the comparator's offset from its sources to the trim rows. The untrimmed offset, the trim step and the slices' own mismatch set the residual after the start-up search at 27 C (offset_trimmed, 4 mV) and, with the code held, at -40 and 125 C (offset_held_cold and offset_held_hot, 8 mV). Every figure is taken at the bench taps 1, 3, 5, 8, 11, 13 and 15 at the three trim corners tt_1v20_27, ss_1v08_125 and ff_1v32_m40, with vrefn at 0.65 V and vrefp at 1.05 V. The study is run from the repository root:

    make -j2 budget

The top Makefile includes budget/budget.mk. The decks run in build/budget/DECK/CORNER/RUN/, each with the kit's .spiceinit and a setup.sp that holds the corner's library sections, the supply and the run's own parameters. study.py then prints its tables as Markdown.

## Runs

| Deck | Runs at each corner | Figures |
|---|---|---|
| step.sp | 9, one for each code: 0, -1 to -7 and +7 | threshold at the seven bench taps at 27, -40 and 125 C, and the gate kicks at 27 C |
| sense.sp | 18, groups 1 to 9 at taps 1 and 15 | threshold with one device's threshold moved, and I_D/g_m of the biased preamplifier devices |
| mismatch.csv | one file for the three corners | per-tap figures of the 30-sample trim runs, written by mismatch.py |

Each ngspice run uses one thread, and make runs two at a time. A full `make -j2 budget` took 28 CPU minutes and 15 minutes of wall time on a shared 8-core machine, about 36 s for a step run and 13 s for a sense run, and the study itself takes about 15 s.

## Trial

Both decks hold the trim bench's netlist. step.sp holds its seven taps as they are, and sense.sp holds seven comparators at the run's tap, each on the bench's tap and vin networks for that tap. Every group of seven comparators has the bench's clock_driver, fed from the clock source, and its 0.3 pF of clock load. A threshold is found as in the trim bench: one transient for each temperature stops 3.2 ns after every clock edge, reads q, alters the vin sources and resumes. The first cycle of a temperature is discarded. The bisection is the bench's, seven steps on a 16 mV window (0.125 mV) that widens past an edge it ends on. At 27 C each window is centred where a 2.5 mV unit step would put the code, and at -40 and 125 C on the 27 C threshold. The decks use the bench's .options line. The gate kicks are read in the last bisection trial at 27 C, at the threshold, while the comparators' clock is high.

A transient can stop short (timestep too small as the latches fire), most often at ff_1v32_m40. Such a temperature is run again once with gear integration at reltol 1e-4, the setting that the trim bench uses for a sample again, and the study names every run that needed it. A run whose bisection leaves its widest window, or whose transient does not end at its stop the second time, prints no figure.

tests/test_budget.py checks the decks' netlists and trial against the trim bench, the moved devices against the comparator netlist, the corners against the signoff limits and the kit mismatch constants against the kit's library.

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

mismatch.csv is generated by mismatch.py from the signoff runs of the trim bench with 30 samples, build/runs/trim_tt, build/runs/trim_ss125 and build/runs/trim_ff, and is kept in the repository. It is written again whenever a run's values.csv is newer. mismatch.py fails when a run is missing, not finished or short of a sample, when a log cannot be read, and when a value in the run's own values.csv differs from the worst of that sample's taps, so the study never runs on a guessed spread. A sample whose bench printed no figure is kept with empty figures and counted beside the limits. signoff leaves a row out of values.csv when any sample of the run failed, so a sample missing there is still read from its log.

The measured untrimmed sigma is that of the offset before the trim about each tap's own mean, pooled over the seven taps.

## Results

| Table | Contents |
|---|---|
| Trim step | shift at codes 1 to 7 at -40, 27 and 125 C against 7 s, k and the nominal code-0 offset |
| Step from code 3 to code 4 | the step and its sigma from the slices' own mismatch, beside s |
| Untrimmed offset | measured and sensitivity sigma against 4 mV, and 7 s against 3.4 sigma |
| Offset split | sigma of each share at taps 1 and 15, and every device's sensitivity |
| Gate tracking | enabled slice gate against its main gate, and the dips of the two main gates |
| Trim failures | predicted chance of each row beside the runs' worst value and count beyond the limit |
