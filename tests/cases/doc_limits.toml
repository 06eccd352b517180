kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_1v20_27"
process = "tt"
vdd = 1.2
temp = 27
params = {vrefp = 1.05, vrefn = 0.65}

[[corner]]
name = "ff_1v32_m40"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vrefp = 1.05, vrefn = 0.65}

[[spec]]
name = "code_error"
figure = "converter.code_error_lsb"
max = 1
unit = "LSB"
about = "largest distance of a measured transition from its tap in the ramp that follows the trim"

[[spec]]
name = "offset_trimmed"
figure = "trim.offset_after_mv"
min = -4
max = 4
unit = "mV"
about = "residual offset after the trim at 27 C, extracted comparator"
samples = 2
corners = ["tt_1v20_27", "ff_1v32_m40"]
at = {temp = 27}

[[spec]]
name = "model_sndr"
figure = "model.sndr_db"
min = 23
unit = "dB"
about = "model, near-Nyquist full-scale sine, trimmed thresholds"

[[spec]]
name = "model_dnl"
figure = "model.dnl_lsb"
max = 0.25
stretch = true
unit = "LSB"
about = "model, largest DNL after the trim"
