| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest distance of a measured transition from its tap in the ramp that follows the trim | at most 1 | 0.5 | LSB | ff_1v32_m40 | 0.25 | 0.5 | met on the schematic |
| residual offset after the trim at 27 C, extracted comparator | at least -4, at most 4 | -5.5 | mV | tt_1v20_27 temp=27 sample 2 | -5.5 | 4.5 | missed on the schematic |
| model, near-Nyquist full-scale sine, trimmed thresholds | at least 23 |  | dB |  |  |  | not measured |
| model, largest DNL after the trim | at most 0.25 |  | LSB |  |  |  | not measured (stretch) |
| threshold less the tap's own voltage in the full core, every code at 0 | at least -2, at most 2 | 1.5 | mV | ff_1v32_m40 | -0.5 | 1.5 | met on the schematic |
