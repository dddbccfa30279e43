# Rows of the datasheet table's test
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "fast"
process = "ff"
vdd = 1.98
temp = 85

[[spec]]
name = "gain"
figure = "gain.gain_db"
min = 10
unit = "dB"
about = "Conversion gain"

[[spec]]
name = "sign_margin_mismatch"
figure = "sign.margin_mv"
min = 5
unit = "mV"
samples = 3
about = "Sign margin over mismatch samples"

[[spec]]
name = "model_iip3"
figure = "model.iip3_dbm"
min = -3
unit = "dBm"
about = "IIP3 from the model"

[[spec]]
name = "skew"
figure = "sign.skew_deg"
min = -20
max = 20
unit = "deg"
about = "RF-to-LO skew"

[[spec]]
name = "noise"
figure = "noise.output_nv"
max = 20
unit = "nV/rtHz"
stretch = true
about = "Output noise"

[[spec]]
name = "ripple_mismatch"
figure = "supply.diff_uv"
unit = "uV"
samples = 30
statistic = "3sigma"
stretch = true
about = "Differential ripple over mismatch samples"
