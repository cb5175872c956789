# One deck bench on the extracted layout, for the real run in tests/bench.test.
name = "ac_only"
kind = "analog"
kit = "sky130"

[library]
cells = ["fdota_core", "fdota"]
layout = "build/gds/{cell}.gds"
schematic = "build/xschem/{cell}.spice"
parasitics = "rc"

[[cell]]
name = "fdota_core"
ports = "VDD VSS INP INN OUTP OUTN VCM IBIAS CMC CMG"

[[cell]]
name = "fdota"
ports = "VDD VSS INP INN OUTP OUTN VCM IBIAS"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {cload = 2e-12}

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"
params = {cload = 2e-12}

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"
params = {cload = 2e-12}

[[bench]]
name = "ac"
deck = "build/xschem/bench_ac.spice"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 60
stretch = true
unit = "dB"
