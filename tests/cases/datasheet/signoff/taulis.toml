include = "signoff/taulis.limits.toml"

[[spec]]
name = "stress"
figure = "stress.stress_margin_mv"
min = 0
unit = "mV"
corners = ["ff_hot"]
about = "gate voltage margin below vdd"
