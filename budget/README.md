# Offset budget

The offset budget sets how much of 1/4 LSB (6.25 mV) at 27 C and of 1/2 LSB (12.5 mV) across temperature each error source of a comparator may take, and sizes the unit trim slice of each tap group against it. It is run from the repository root:

    make -f budget/budget.mk budget

The top Makefile includes budget/budget.mk, so `make budget` does the same. The decks run one after another in build/budget/DECK/, each with the kit's .spiceinit, and the study prints its tables as Markdown.

## Inputs

| File | Contents |
|---|---|
| step.sp | thresholds at codes -4, 0 and +4 at taps 1 and 15, at -40, 27 and 125 C, with decision and integration times at code 0 |
| curve.sp | thresholds at tap-side codes 1 to 7 (4 excepted) at taps 1 and 15, at the same temperatures |
| mode.sp | offset at code 0 in calibration and in conversion, found by moving the threshold voltage of the main vin-side device |
| pair.sp | I_D/g_m of the main device at every tap and temperature, and the input pair's noise density at taps 1 and 15, with one pair for each tap group |
| ladder.sp | tap errors of 400 ladders drawn from the kit's resistor mismatch |
| core.sp | threshold at taps 1 and 15 in the full core at code 0 |
| mismatch_tt.csv | per-tap figures of the 30-sample trim run at tt_1v20_27, written by mismatch.py |

Every comparator deck copies the trim bench's tap and vin networks, its bisection and its trial. A trial starts from the operating point with every latch output set low by .ic, runs two evaluations with the dc vin sources at the trial value (tran 20p 7.62n), and reads q at 7.6 ns, near the end of the second. Only the second evaluation is read, because the source node of the input pair floats while the comparator resets, and the first evaluation from the operating point is not representative. The decks also use the bench's tolerance (reltol 1e-3, gear integration).

The decision and integration times in step.sp are taken in the second evaluation as well. The decision time runs from the rising clock to out_in falling through 0.6 V, because the first evaluation may already have set q, which then does not move.

The supply parameter of core.sp is not called vdd, because ngspice 45 then renames the core's own vdd node and leaves the core unpowered.

mismatch_tt.csv is kept in the repository. It is written again whenever the trim run's values.csv is newer, and mismatch.py fails when the run is missing or incomplete, so the study never runs on a guessed spread.

## Unit slices

The unit slice of each tap group is that of spice/akacat_core.spice and of the trim bench.

| taps | unit slice (um) |
|---|---|
| 1 to 5 | 0.45 |
| 6 to 10 | 0.35 |
| 11 to 15 | 0.28 |

step.sp, curve.sp and mode.sp measure the slices of taps 1 and 15 in their own comparator lines, and pair.sp holds one input pair for each group. tests/test_budget.py checks these decks against the core netlist and their trial against the trim bench.

## Model

The untrimmed offset of a group is drawn from the mean and spread of the run's bench taps in that group. Each trim slice gets its own threshold error (3.9 mV um / sqrt(W L)), current factor error (0.5 % um / sqrt(W L)) and width and length errors (4 nm and 2 nm). Its threshold error moves the pair's threshold by the slice's width share of the side.

The shift of each slice alone follows a power law of its width, fitted to codes 1, 2 and 4 at 27 C. Slices enabled together compress one another by one fitted factor. The vin side is scaled from the tap side by the ratio of the shifts at codes +4 and -4. Parameters at other taps are interpolated linearly between taps 1 and 15, and candidate slices are scaled from the same fits.

The failure chances and the budget use the slices of the trim run, which mismatch.py reads from each sample's deck. The slice search tries candidates from 0.2 to 0.5 um, together with the slices of the run and of the core, and compares the chosen slice with spice/akacat_core.spice.

The search takes the sign and then bits 4, 2 and 1 from the calibration offset, which is the conversion offset plus the measured calibration shift. The bench's search is noiseless, so the failure chances are too. The budget's residual share uses a majority of eight decisions with the noise estimate. Held offsets carry each code to -40 and 125 C with the measured ratio of the shift at its own magnitude, and the untrimmed offset moves by the nominal drift at code 0. The single ratio k of I_D/g_m is printed beside it for comparison.

## Results

The chance that a 30-sample run fails is 1 - (1 - p)^30 over the group's bench taps, where p is the chance for one comparator. Statistical shares are 3-sigma values at the worst tap. The kickback share is the difference between the full core and the trim bench's networks, and it depends strongly on the vin source impedance. The noise figure is an estimate from .noise, because ngspice devices are silent in transient. It integrates the input-referred density of the pair at the start of evaluation over the integration time (sinc squared weighting).
