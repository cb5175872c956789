# Limits of the configuration small.toml for tests/bench.test
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "dc_gain"
figure = "ac.gain_db"
min = 60
unit = "dB"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -9
max = 9
samples = 40
statistic = "3sigma"
unit = "mV"

[[spec]]
name = "supply_current"
figure = "op.idd_ua"
max = 200
unit = "uA"

[[spec]]
name = "cmrr_10k"
figure = "rej.cmrr_db"
min = 60
samples = 40
stretch = true
unit = "dB"

[[spec]]
name = "area"
figure = "fdota.area_um2"
max = 20000
stretch = true
unit = "um2"
