# Real-number model

akacat_model.sv is the converter in real-number SystemVerilog for Icarus Verilog (iverilog -g2012). It instantiates rtl/akacat_logic.sv itself, so the thermometer register, bubble correction, encoder and trim search are those of the product. The comparators, the ladder and the clock driver are equations whose parameters come from block runs at the corner and mismatch sample under test (benches/model.py).

## Ports

| port | direction | type | meaning |
| --- | --- | --- | --- |
| clk | input | logic | the core's clock pin |
| rst_n | input | logic | reset of the logic, active low |
| vin | input | real | source voltage behind the 100 ohm input resistor, in volts |
| dout[3:0] | output | logic | output code, two rising clk edges after its evaluation |
| cal_done | output | logic | the trim search has ended |

## Equations

clk_cmp is clk delayed by the clock driver's delay. Comparator k (k = 1 to 15) evaluates on each rising edge of clk_cmp. In conversion its threshold is

    threshold_k = tap_k + offset_k - code_k step_k + kick_k

where tap_k is the ladder's tap, offset_k the comparator's own offset at code 0, code_k the signed code that the logic's search has set and kick_k the kick that the core adds beyond the single comparator. The comparator reads vin at clk_cmp's rising edge plus its sampling instant, which depends on the tap and on whether vin rises or falls there, so the overdrive is vin at that instant less the threshold. In calibration both gates sit on the tap, so the overdrive is -(offset_k - code_k step_k) and neither vin nor the kick enters.

A decision of overdrive v completes after

    t_k(v) = t5_k + tau_k ln(5 mV / |v|)

from clk_cmp's rising edge, and the SR latch takes it then. An overdrive within the unresolved band

    band_k = 5 mV exp(-(window - t5_k) / tau_k)

would complete after clk_cmp falls, so the StrongARM is reset undecided and the SR latch keeps its last value. The logic registers the fifteen latch outputs on the falling edge of clk_cmp.

## Parameters

The parameter file (model_parameters.txt in the run's folder) holds one value a line as name, comparator and value, with 0 in place of the comparator for the two clock figures. Lines that start with # are comments. The model stops with a fatal error on a missing, repeated or unreadable value.

| name | unit | source |
| --- | --- | --- |
| tap_v | V | operating point of the ladder with 10 ohm reference sources |
| offset_v | V | offset at code 0, fifteen-tap trim deck |
| step_v | V | (offset at code 0 less the threshold at the deck's code) / code, from the same deck |
| kick_v | V | threshold less the tap in the core (kick bench) less the single comparator's offset at code 0, at taps 1, 8 and 15, without mismatch, interpolated over k |
| decision_ns | ns | decision time at 5 mV, mean of both polarities, decision bench at taps 1 and 15 without mismatch, interpolated |
| tau_ns | ns | from the decision times at 5 mV and 1 mV |
| sample_rise_ns, sample_fall_ns | ns | sampling instant after clk_cmp's rising edge, sampling deck at taps 1, 8 and 15 without mismatch, interpolated |
| clock_delay_ns | ns | clock driver's input to clk_cmp |
| window_ns | ns | clk_cmp's high time |

The fifteen-tap trim deck is the trim bench with a network at every tap, run at the corner's own temperature. It finds each comparator's offset at code 0 in conversion, and then its threshold at the code that the offset asks for with a 2.5 mV unit step (at least one code), also in conversion. The search in calibration and the logic's wait of 18 evaluations are left out, because the model runs its own search on these parameters. The kick, the decision times and the sampling instants are systematic terms, so their runs use the corner's plain library sections, because the comparators of the core draw other mismatch than the single comparators of the trim deck. Without mismatch the trim deck's own comparators at taps 1, 8 and 15 are the kick's reference, and a run with mismatch adds a three-comparator deck without mismatch for it. Both decision overdrives come from one run of the decision deck.

Every model run simulates each of its block decks in its own folder and reads nothing that another run left. One run takes about 5 CPU minutes without mismatch and 6 with it on the machine of the README's run-time table, of which the kick deck in the full core takes the largest part.

## Figures

The model bench converts a coherent full-scale sine of 511 cycles in 1024 samples at 200 MS/s (99.8 MHz) and a ramp from 0.60 to 1.10 V in 0.25 mV steps, both after the model's own trim. It prints model.sndr_db and model.dnl_lsb, the largest DNL of codes 1 to 14 against the mean code width from the first to the last transition. Every figure that it prints is the model's, and its output says so.

The testbench (akacat_model_tb.sv) reads its clock, reset release and vin from a stimulus file of points and sine pieces, and drives a sloped vin at least every 10 ps, which the model's 50 ps guard needs.
