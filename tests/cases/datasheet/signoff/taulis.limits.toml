# Small specification for the datasheet table tests

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85

[[spec]]
name = "sfdr"
figure = "tb.sfdr_db"
min = 50
unit = "dB"
about = "SFDR of held samples"

[[spec]]
name = "pedestal"
figure = "pedestal.pedestal_mv"
min = -4.7
max = 4.7
unit = "mV"
samples = 30
statistic = "3sigma"
about = "differential pedestal, mean and 3 sigma"

[[spec]]
name = "model_sfdr"
figure = "model.sfdr_db"
stretch = true
unit = "dB"
corners = ["tt"]
about = "model SFDR estimate"

[[spec]]
name = "wake"
figure = "wake.wake_error_mv"
max = 4.7
unit = "mV"
about = "error of the third sampling edge after enable"
